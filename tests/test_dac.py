import numpy as np
import pytest

from meas.dac import dac_figures
from meas.levels import all_levels


def test_known_error():
    measured = all_levels().copy()
    measured[5] += 0.004
    measured[9] -= 0.006
    figures = dac_figures(measured)
    assert figures["dac_error_max_mv"] == pytest.approx(6.0)
    assert figures["dac_error_worst_code"] == 9


def test_worst_in_both_orders():
    measured = all_levels().copy()
    measured[9] += 0.004
    measured[5] -= 0.006
    assert dac_figures(measured)["dac_error_worst_code"] == 5


def test_step_sign():
    measured = all_levels().copy()
    measured[7], measured[8] = measured[8], measured[7]
    assert dac_figures(measured)["dac_min_step_mv"] < 0


def test_wrong_length():
    with pytest.raises(ValueError):
        dac_figures(np.ones(15))
