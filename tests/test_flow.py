from pathlib import Path

import pytest

from meas import flow

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    folder = CASES / name
    return flow.figures(flow.load_metrics(folder / "5_2_route.json"), flow.load_metrics(folder / "6_report.json"))


def test_clean_run():
    values = case("clean")
    assert values["violations"] == 0
    assert values["slack_ns"] == pytest.approx(0.155618)
    assert values["setup_slow_ns"] == pytest.approx(8.42234)
    assert values["hold_slow_ns"] == pytest.approx(0.6268)
    assert values["setup_fast_ns"] == pytest.approx(9.39983)
    assert values["hold_fast_ns"] == pytest.approx(0.155618)
    assert values["cells"] == 489
    assert values["core_area_um2"] == pytest.approx(8381.79)


def test_violations_add_up():
    values = case("violations")
    assert values["drc_errors"] == 7
    assert values["antenna_nets"] == 2
    assert values["unrouted_nets"] == 1
    assert values["max_slew_violations"] == 4
    assert values["violations"] == 14


def test_larger_drc_count_in_both_orders():
    assert case("violations")["drc_errors"] == 7
    assert case("drc_after_fill")["drc_errors"] == 7


@pytest.mark.parametrize("name", ["slow_setup_negative", "fast_hold_negative"])
def test_worst_slack_of_either_corner(name):
    assert case(name)["slack_ns"] == pytest.approx(-0.42)


def test_negative_slack_keeps_its_corner():
    slow = case("slow_setup_negative")
    assert slow["setup_slow_ns"] == pytest.approx(-0.42)
    assert slow["hold_fast_ns"] == pytest.approx(-0.13)
    fast = case("fast_hold_negative")
    assert fast["setup_slow_ns"] == pytest.approx(-0.13)
    assert fast["hold_fast_ns"] == pytest.approx(-0.42)


@pytest.mark.parametrize("name, message", [
    ("missing_fast_hold", "corner:fast is missing"),
    ("garbled_value", "is not a number"),
    ("garbled_json", "is not JSON"),
    ("stale_corner_slack", "differs from the flow's"),
    ("antenna_skipped", "is not a count"),
])
def test_bad_metrics_raise(name, message):
    with pytest.raises(flow.FlowError, match=message):
        case(name)


def test_missing_report_raises(tmp_path):
    with pytest.raises(flow.FlowError, match="no metrics file"):
        flow.load_metrics(tmp_path / "6_report.json")


def test_flow_without_flow_home_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    assert flow.main(["flow", str(tmp_path)]) == 1
    assert "FLOW_HOME" in capsys.readouterr().err


def test_flow_home_without_makefile_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path))
    assert flow.main(["flow", str(tmp_path / "run")]) == 1
    assert "no Makefile" in capsys.readouterr().err


def test_failed_flow_fails(tmp_path, monkeypatch, capsys):
    home = tmp_path / "orfs"
    home.mkdir()
    (home / "Makefile").write_text("finish:\n\t@exit 3\n")
    monkeypatch.setenv("FLOW_HOME", str(home))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert flow.main(["flow", str(tmp_path / "run")]) == 1
    assert "exit 2" in capsys.readouterr().err
