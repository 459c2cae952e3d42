# ------------------------------------------------------------------------------
# test_decimate.py  sinc-squared decimator
# ------------------------------------------------------------------------------
import numpy as np
import pytest

from leons.decimate import DecimatorError, sinc2, sinc2_taps


def test_taps():
    taps = sinc2_taps(32)
    assert len(taps) == 63
    assert taps.sum() == pytest.approx(1.0)
    assert taps[31] == pytest.approx(32 / 1024)
    assert taps[0] == pytest.approx(1 / 1024)


def test_dc_and_full_windows():
    out = sinc2(np.full(100, 7.25))
    assert len(out) == 2
    assert out == pytest.approx([7.25, 7.25])


def test_single_code_error_weight():
    values = np.zeros(100)
    values[40] = 1.0
    # Sample 40 is tap 40 of the first window and tap 8 of the second
    assert sinc2(values) == pytest.approx([sinc2_taps(32)[40], sinc2_taps(32)[8]])


def test_ramp_delay():
    out = sinc2(np.arange(200.0))
    assert out == pytest.approx(31 + 32 * np.arange(len(out)))


@pytest.mark.parametrize("values", [np.arange(62.0), [1.0, float("nan")] * 40, np.ones((2, 80))])
def test_bad_records(values):
    with pytest.raises(DecimatorError):
        sinc2(values)
