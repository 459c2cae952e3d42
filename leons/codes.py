# ------------------------------------------------------------------------------
# codes.py  reader of converter output code files
# ------------------------------------------------------------------------------
import csv

BITS = 6
BIT_COLUMNS = [f"d{bit}" for bit in range(BITS)]


class CodeFileError(Exception):
    pass


def read_codes(path):
    """Codes of a CSV file with a header, from a 'code' column or from d5 to d0."""
    try:
        with open(path, newline="") as handle:
            rows = list(csv.reader(handle))
    except OSError as error:
        raise CodeFileError(f"{path}: {error.strerror}") from None
    except (UnicodeDecodeError, csv.Error) as error:
        raise CodeFileError(f"{path}: not a readable CSV file ({error})") from None

    rows = [row for row in rows if any(cell.strip() for cell in row)]
    if not rows:
        raise CodeFileError(f"{path}: empty file")
    header = [name.strip().lower() for name in rows[0]]
    if len(set(header)) != len(header):
        raise CodeFileError(f"{path}: a column name appears twice in the header")

    if "code" in header:
        columns = {"code": header.index("code")}
    elif all(name in header for name in BIT_COLUMNS):
        columns = {name: header.index(name) for name in BIT_COLUMNS}
    else:
        missing = [name for name in BIT_COLUMNS if name not in header]
        raise CodeFileError(f"{path}: no 'code' column and no bit columns {', '.join(missing)}")

    codes = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(header):
            raise CodeFileError(f"{path}: line {number} has {len(row)} fields, the header {len(header)} (truncated file?)")
        values = {}
        for name, index in columns.items():
            text = row[index].strip()
            try:
                values[name] = int(text)
            except ValueError:
                raise CodeFileError(f"{path}: line {number}: {name} = {text!r} is not a whole number") from None
        if "code" in values:
            code = values["code"]
            if not 0 <= code < 2**BITS:
                raise CodeFileError(f"{path}: line {number}: code {code} outside 0 to {2**BITS - 1}")
        else:
            if any(value not in (0, 1) for value in values.values()):
                raise CodeFileError(f"{path}: line {number}: a bit column holds a value other than 0 or 1")
            code = sum(values[f"d{bit}"] << bit for bit in range(BITS))
        codes.append(code)
    return codes
