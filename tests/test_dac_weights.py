import numpy as np
import pytest

from meas import dac_weights
from meas.data import read_table

LEVELS = [0.9, 1.3, 1.9, 2.5, 2.9]


def table(weights=(0.125, 0.25, 0.5), offset=0.0, order=None):
    rows = []
    for seg in range(4):
        vlo, vhi = LEVELS[seg], LEVELS[seg + 1]
        rows.append([seg, 0, vlo, vhi, vlo + offset])
        for bit, weight in enumerate(weights, start=1):
            rows.append([seg, bit, vlo, vhi, vlo + offset + weight * (vhi - vlo)])
    rows = np.array(rows)
    if order is not None:
        rows = rows[order]
    return {name: rows[:, index] for index, name in enumerate(dac_weights.COLUMNS)}


def test_ideal_ladder_reads_zero():
    figures = dac_weights.dac_weight_figures(table(offset=0.002))
    assert figures["weight_error_max_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["reset_offset_max_mv"] == pytest.approx(2.0, abs=1e-9)


def test_low_top_bit_reads_its_sign_and_size():
    figures = dac_weights.dac_weight_figures(table(weights=(0.125, 0.25, 0.499)))
    assert figures["weight_error_max_pct"] == pytest.approx(0.2, rel=1e-6)
    assert figures["b2_error_pct"] == pytest.approx(-0.2, rel=1e-6)
    assert figures["b0_error_pct"] == pytest.approx(0, abs=1e-9)


def test_worst_bit_is_found_either_way_round():
    high_b0 = dac_weights.dac_weight_figures(table(weights=(0.1255, 0.2505, 0.5)))
    assert high_b0["weight_error_max_pct"] == pytest.approx(0.4, rel=1e-6)
    high_b1 = dac_weights.dac_weight_figures(table(weights=(0.12505, 0.2510, 0.5)))
    assert high_b1["weight_error_max_pct"] == pytest.approx(0.4, rel=1e-6)
    assert high_b1["b1_error_pct"] == pytest.approx(0.4, rel=1e-6)


def test_rows_out_of_order_fail():
    order = np.arange(16)
    order[[1, 2]] = order[[2, 1]]
    with pytest.raises(ValueError):
        dac_weights.dac_weight_figures(table(order=order))
    with pytest.raises(ValueError):
        dac_weights.dac_weight_figures({name: values[:12] for name, values in table().items()})


def test_missing_or_garbled_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_table(tmp_path / "dac_weights.txt", dac_weights.COLUMNS)
    path = tmp_path / "dac_weights.txt"
    path.write_text("seg bit vlo vhi vdac\n0 0 0.9 1.3 vend\n")
    with pytest.raises(ValueError):
        read_table(path, dac_weights.COLUMNS)
