# ------------------------------------------------------------------------------
# test_spectrum.py  spectrum tool against synthetic records
# ------------------------------------------------------------------------------
import subprocess
import sys

import make_cases
import pytest

from conftest import ROOT
from leons.spectrum import main


def run(path):
    return subprocess.run([sys.executable, "-m", "leons.spectrum", str(path), "--osr", "32"],
                          cwd=ROOT, capture_output=True, text=True)


def figures(result):
    return {name: float(value) for name, _, value in (line.partition(" = ") for line in result.stdout.split("\n") if line)}


def test_known_tone(tone_files):
    sndr, sfdr = make_cases.expected()
    found = figures(run(tone_files / "tone_code.csv"))
    assert found["sndr_db"] == pytest.approx(sndr, abs=0.75)
    assert found["sfdr_db"] == pytest.approx(sfdr, abs=1.5)
    assert found["signal_bin"] == make_cases.TONE_BIN
    assert found["enob"] == pytest.approx((found["sndr_db"] - 1.76) / 6.02, abs=0.01)


def test_double_noise_power(tone_files):
    sndr, _ = make_cases.expected(noise_scale=2.5**0.5)
    found = figures(run(tone_files / "tone_double_noise.csv"))
    assert found["sndr_db"] == pytest.approx(sndr, abs=0.75)
    assert figures(run(tone_files / "tone_code.csv"))["sndr_db"] - found["sndr_db"] > 2


def test_bit_columns_by_name(tone_files):
    assert figures(run(tone_files / "tone_bits.csv")) == figures(run(tone_files / "tone_code.csv"))
    assert figures(run(tone_files / "tone_bits_reversed_columns.csv")) == figures(run(tone_files / "tone_bits.csv"))


def test_swapped_bit_order_differs(tone_files):
    right = figures(run(tone_files / "tone_bits.csv"))
    swapped = figures(run(tone_files / "tone_bits_swapped.csv"))
    assert right["sndr_db"] - swapped["sndr_db"] > 20


@pytest.mark.parametrize("name", ["tone_truncated", "tone_garbled", "tone_short", "tone_no_column", "absent"])
def test_bad_input_fails(tone_files, name):
    result = run(tone_files / f"{name}.csv")
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().split("\n")) == 1


def test_out_of_range_code(tmp_path):
    path = tmp_path / "range.csv"
    path.write_text("code\n" + "10\n" * 2000 + "64\n")
    assert main([str(path), "--osr", "32"]) != 0
