import numpy as np
import pytest

from meas.loop import follower_gm


def test_follower_gm_known_slope():
    # 50 nA more drain current for 5 mV more vgs is 10 uS
    assert follower_gm(0.600, 0.605, 0.50e-6, 0.55e-6) == pytest.approx(10e-6)


def test_follower_gm_rejects_wrong_sign_and_flat():
    with pytest.raises(ValueError):
        follower_gm(0.605, 0.600, 0.50e-6, 0.55e-6)
    with pytest.raises(ValueError):
        follower_gm(0.6, 0.6, 0.50e-6, 0.55e-6)
    with pytest.raises(ValueError):
        follower_gm(0.6, np.nan, 0.50e-6, 0.55e-6)
