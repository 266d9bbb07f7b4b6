import pytest

from meas.levels import SETS, all_levels, electrode_target, level, mirrored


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


def test_sets_mirror_and_nest():
    for name, vref in SETS.items():
        assert mirrored(vref), name
        for code in range(16):
            assert level(code, vref) + level(15 - code, vref) == pytest.approx(3.8)
    ends = sorted(vref[0] for vref in SETS.values())
    assert min(b - a for a, b in zip(ends, ends[1:])) >= 0.2 - 1e-9
    # the red set reaches furthest, so its levels bound the others'
    assert all(SETS["red"][0] <= vref[0] and vref[4] <= SETS["red"][4] for vref in SETS.values())


def test_target_of_a_set():
    green = SETS["green"]
    assert electrode_target(0, 0.9, green) == pytest.approx(1.1 + 0.35 / 8)
    assert electrode_target(0, 2.9, green) == pytest.approx(3.8 - 1.1 - 0.35 / 8)
