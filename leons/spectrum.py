# ------------------------------------------------------------------------------
# spectrum.py  in-band SNDR and SFDR of a code record
# ------------------------------------------------------------------------------
import argparse
import sys

import numpy as np

from .codes import CodeFileError, read_codes

# Blackman-Harris, four terms: sidelobes at -92 dB, main lobe of +/-4 bins
WINDOW_TERMS = (0.35875, 0.48829, 0.14128, 0.01168)
LOBE_BINS    = 4
DC_BINS      = LOBE_BINS
MIN_BAND_BINS = 4 * LOBE_BINS + 8


class SpectrumError(Exception):
    pass


def window(length):
    phase = 2 * np.pi * np.arange(length) / length
    return sum((-1) ** k * term * np.cos(k * phase) for k, term in enumerate(WINDOW_TERMS))


def analyse(codes, osr):
    """SNDR and SFDR in dB over the band below fs/(2 osr), with the signal bin and ENOB."""
    samples = np.asarray(codes, dtype=float)
    length = len(samples)
    if osr < 1:
        raise SpectrumError(f"OSR {osr} must be 1 or more")
    band = length // (2 * osr)
    if band < MIN_BAND_BINS:
        raise SpectrumError(f"{length} samples give {band} bins in the band at OSR {osr}; at least {MIN_BAND_BINS} are needed")

    power = np.abs(np.fft.rfft((samples - samples.mean()) * window(length))) ** 2
    inband = np.arange(band + 1)
    usable = inband[DC_BINS:]
    signal_bin = int(usable[np.argmax(power[usable])])
    if signal_bin + LOBE_BINS > band:
        raise SpectrumError(f"the largest tone (bin {signal_bin}) lies at the edge of the band")

    signal_bins = np.arange(signal_bin - LOBE_BINS, signal_bin + LOBE_BINS + 1)
    rest = np.setdiff1d(usable, signal_bins)
    signal = power[signal_bins].sum()

    # Bins under DC and under the tone are filled with the mean of the others, so
    # white noise is counted over the whole band.
    noise = power[rest].mean() * (band + 1 - DC_BINS)
    if noise <= 0:
        raise SpectrumError("the record has no noise in the band (a constant or exactly periodic pattern)")
    sndr = 10 * np.log10(signal / noise)

    others = set(rest.tolist())
    spur = max(sum(power[bin] for bin in range(centre - LOBE_BINS, centre + LOBE_BINS + 1) if bin in others)
               for centre in rest)
    sfdr = 10 * np.log10(signal / spur)
    return {"sndr_db": sndr, "sfdr_db": sfdr, "signal_bin": signal_bin, "enob": (sndr - 1.76) / 6.02}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m leons.spectrum", description="In-band SNDR and SFDR of a code record.")
    parser.add_argument("codes", help="CSV file with a header naming 'code' or d5 to d0")
    parser.add_argument("--osr", type=int, required=True, help="oversampling ratio")
    arguments = parser.parse_args(argv)
    try:
        result = analyse(read_codes(arguments.codes), arguments.osr)
    except (CodeFileError, SpectrumError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_db", "enob"):
        print(f"{name} = {result[name]:.2f}")
    print(f"signal_bin = {result['signal_bin']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
