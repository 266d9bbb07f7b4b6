import pytest

from meas.levels import all_levels, electrode_target, level


def test_level_ends_and_mirror():
    assert level(0) == pytest.approx(0.95)
    assert level(15) == pytest.approx(2.85)
    assert level(4) == pytest.approx(1.3 + 0.6 * 0.125)
    for code in range(16):
        assert level(code) + level(15 - code) == pytest.approx(3.8)


def test_levels_rise():
    steps = all_levels()[1:] - all_levels()[:-1]
    assert steps.min() > 0.09


def test_target_follows_vcom():
    assert electrode_target(2, 0.9) == pytest.approx(level(2))
    assert electrode_target(2, 2.9) == pytest.approx(level(13))


@pytest.mark.parametrize("bad", [-1, 16])
def test_code_out_of_range(bad):
    with pytest.raises(ValueError):
        level(bad)


def test_vcom_between_rails():
    with pytest.raises(ValueError):
        electrode_target(3, 1.9)
