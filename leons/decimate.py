# ------------------------------------------------------------------------------
# decimate.py  sinc-squared decimator by the oversampling ratio
# ------------------------------------------------------------------------------
import numpy as np


class DecimatorError(Exception):
    pass


def sinc2_taps(ratio):
    boxcar = np.ones(ratio)
    return np.convolve(boxcar, boxcar) / ratio**2


def sinc2(values, ratio=32):
    """Outputs of the sinc^2 filter whose whole window of 2 ratio - 1 samples lies in the record, one every ratio samples."""
    samples = np.asarray(values, dtype=float)
    if samples.ndim != 1 or not np.all(np.isfinite(samples)):
        raise DecimatorError("the record must be one row of finite numbers")
    taps = sinc2_taps(ratio)
    span = len(taps)
    if len(samples) < span:
        raise DecimatorError(f"{len(samples)} samples are fewer than one window of {span}")
    starts = range(0, len(samples) - span + 1, ratio)
    return np.array([np.dot(taps[::-1], samples[start:start + span]) for start in starts])
