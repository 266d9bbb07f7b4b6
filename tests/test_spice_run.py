import pytest

from meas.codes_hold import error_with_hold
from meas.spice_run import (compose, log_faults, parse_figures, require, run_measure, run_ngspice,
                            set_temperature)

DECK = """title of the deck
.include ../cells/pixel.spice
.include benches/channel.spice
v1 a 0 1
.end
"""


def test_compose_puts_includes_after_title_and_drops_cells(tmp_path):
    (tmp_path / "cells").mkdir()
    (tmp_path / "benches").mkdir()
    text = compose(DECK, ["/x/header.spice", "/x/cells.spice"], tmp_path / "benches", tmp_path / "cells")
    lines = text.splitlines()
    assert lines[:3] == ["title of the deck", ".include /x/header.spice", ".include /x/cells.spice"]
    assert ".include ../cells/pixel.spice" not in lines
    assert ".include benches/channel.spice" in lines
    assert lines[-1] == ".end"


def test_compose_keeps_includes_outside_the_cells(tmp_path):
    text = compose(DECK, [], tmp_path / "benches", tmp_path / "other")
    assert ".include ../cells/pixel.spice" in text.splitlines()


def test_compose_needs_a_title(tmp_path):
    with pytest.raises(ValueError):
        compose(".include a.spice\nv1 a 0 1\n", [], tmp_path, tmp_path / "cells")
    with pytest.raises(ValueError):
        compose("", [], tmp_path, tmp_path / "cells")


def test_temperature_replaced_once():
    header = "* tt\n.option seed=1\n.temp 27\n.param vdd=5.0\n"
    assert set_temperature(header, 70).splitlines() == ["* tt", ".option seed=1", ".temp 70", ".param vdd=5.0"]
    with pytest.raises(ValueError):
        set_temperature("* tt\n.param vdd=5.0\n", 70)
    with pytest.raises(ValueError):
        set_temperature(".temp 0\n.temp 27\n", 70)


def test_log_faults_finds_errors_and_failed_measures():
    log = ("Note: No compatibility mode selected!\n"
           "Error: measure  x  find(AT) : out of interval\n"
           " meas tran x find v(a) at=2u failed!\n"
           "No. of Data Rows : 108\n")
    assert len(log_faults(log)) == 2
    assert log_faults("Doing analysis at TEMP = 27.000000\nNo. of Data Rows : 108\n") == []


def test_parse_figures():
    figures = parse_figures("droop_mv = 0.4180\nsome other line\nc1_hold_mv = 0.4806\n")
    assert figures == {"droop_mv": 0.418, "c1_hold_mv": 0.4806}
    assert require(figures, ["c1_hold_mv"]) == [0.4806]
    with pytest.raises(ValueError):
        require(figures, ["c1_hold_mv_gmin16"])


@pytest.mark.parametrize("text", ["a = 1\na = 2\n", "a = nan\n", "a = 1.2.3\n", "a = inf\n"])
def test_parse_figures_rejects_garbled(text):
    with pytest.raises(ValueError):
        parse_figures(text)


def test_error_with_hold_takes_the_larger_hold_in_both_orders():
    assert error_with_hold(12.0, 0.48, 0.44) == pytest.approx(12.48)
    assert error_with_hold(12.0, 0.44, 0.48) == pytest.approx(12.48)
    assert error_with_hold(3.0, 1.5, 0.2) == pytest.approx(4.5)


def test_error_with_hold_rejects_a_signed_input():
    with pytest.raises(ValueError):
        error_with_hold(-12.0, 0.48, 0.44)
    with pytest.raises(ValueError):
        error_with_hold(12.0, -0.48, 0.44)


def test_ngspice_run_passes_and_fails(tmp_path):
    deck = "divider\nv1 a 0 1\nr1 a b 1k\nr2 b 0 1k\n.control\nop\nprint v(b)\n{extra}\n.endc\n.end\n"
    log = run_ngspice(deck.format(extra=""), tmp_path / "good", "divider")
    assert "5.000000e-01" in log.read_text()
    with pytest.raises(RuntimeError):
        run_ngspice(deck.format(extra="tran 1n 10n\nmeas tran x find v(b) at=1u"), tmp_path / "bad", "divider")
    with pytest.raises(RuntimeError):
        run_ngspice("broken\nx1 a b nosuchcell\n.end\n", tmp_path / "broken", "broken")


def test_measure_on_an_empty_folder_fails(tmp_path):
    with pytest.raises(RuntimeError):
        run_measure("meas.droop", tmp_path)
