import numpy as np
import pytest

from meas.levels import level
from meas.mismatch import mismatch_figures


def table(offsets_mv):
    electrode = np.array([level(0), level(8), level(15)]) + np.asarray(offsets_mv) * 1e-3
    return {"frame": np.arange(3.0), "electrode": electrode, "vcom": np.array([2.9, 0.9, 2.9])}


def test_signed_per_code():
    figures = mismatch_figures(table([4.0, -2.5, 1.0]))
    assert figures["error_low_mv"] == pytest.approx(4.0)
    assert figures["error_middle_mv"] == pytest.approx(-2.5)
    assert figures["error_high_mv"] == pytest.approx(1.0)


def test_codes_not_swapped():
    figures = mismatch_figures(table([1.0, -2.5, 4.0]))
    assert figures["error_low_mv"] == pytest.approx(1.0)
    assert figures["error_high_mv"] == pytest.approx(4.0)


def test_missing_frame():
    broken = {name: values[:2] for name, values in table([0, 0, 0]).items()}
    with pytest.raises(ValueError):
        mismatch_figures(broken)
