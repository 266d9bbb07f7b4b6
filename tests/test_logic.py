import pytest

import meas.logic
from meas.logic import BenchError, main, parse_log, run_bench

LOG = """unknown after reset: pol
unknown_outputs = 5
FAIL at 120.0 ns: row 3 of frame 2 shows 1.975 V against vcom 2.900 V, not code 11
rows checked after transfer: 1365, wrong: 1
checks = 13830
failures = 3
logic bench ran to the end
"""


def test_figures_read_by_name():
    assert parse_log(LOG) == {"checks": 13830, "failures": 3, "unknown_outputs": 5}
    swapped = LOG.replace("unknown_outputs = 5", "unknown_outputs = 3").replace("failures = 3", "failures = 5")
    assert parse_log(swapped) == {"checks": 13830, "failures": 5, "unknown_outputs": 3}


@pytest.mark.parametrize("line", ["unknown_outputs = 5", "checks = 13830", "failures = 3"])
def test_missing_figure_fails(line):
    with pytest.raises(BenchError, match="missing"):
        parse_log(LOG.replace(line + "\n", ""))


@pytest.mark.parametrize("garbled", ["failures = x", "failures = -1", "failures = 2.5", "failures =", "failures 3"])
def test_garbled_figure_fails(garbled):
    with pytest.raises(BenchError, match="unreadable"):
        parse_log(LOG.replace("failures = 3", garbled))


def test_figure_printed_twice_fails():
    with pytest.raises(BenchError, match="2 times"):
        parse_log(LOG + "failures = 0\n")


def test_run_cut_short_fails():
    with pytest.raises(BenchError, match="end"):
        parse_log(LOG.replace("logic bench ran to the end\n", ""))
    ended_first = LOG.replace("failures = 3\nlogic bench ran to the end\n", "logic bench ran to the end\nfailures = 3\n")
    with pytest.raises(BenchError, match="after the end"):
        parse_log(ended_first)


def test_no_checks_fails():
    with pytest.raises(BenchError, match="no checks"):
        parse_log(LOG.replace("checks = 13830", "checks = 0"))


BENCH = """module top;
  int timing;
  initial begin
    timing = $fopen("colour_timing.txt", "w");
    $fdisplay(timing, "time_us vsync");
    $fclose(timing);
    #10 $display("unknown_outputs = 2");
    $display("checks = 7");
    $display("failures = 4");
    $display("logic bench ran to the end");
    $finish;
  end
endmodule
"""


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return str(path)


def test_bench_compiled_and_run(tmp_path):
    source = write(tmp_path, "top.sv", BENCH)
    figures = run_bench(tmp_path / "run", [source], ["top"])
    assert figures == {"checks": 7, "failures": 4, "unknown_outputs": 2}
    assert (tmp_path / "run" / "logic.log").is_file()
    assert (tmp_path / "run" / "colour_timing.txt").read_text() == "time_us vsync\n"


def test_missing_timing_table_fails(tmp_path):
    source = write(tmp_path, "top.sv", BENCH.replace('$fdisplay(timing, "time_us vsync");\n', ""))
    with pytest.raises(BenchError, match="wrote no colour_timing.txt"):
        run_bench(tmp_path / "run", [source], ["top"])
    source = write(tmp_path, "top.sv", BENCH.replace('timing = $fopen("colour_timing.txt", "w");', "timing = 0;"))
    with pytest.raises(BenchError, match="wrote no colour_timing.txt"):
        run_bench(tmp_path / "run", [source], ["top"])


def test_timing_table_of_an_earlier_run_does_not_count(tmp_path):
    source = write(tmp_path, "top.sv", BENCH)
    run_bench(tmp_path / "run", [source], ["top"])
    source = write(tmp_path, "top.sv", BENCH.replace('timing = $fopen("colour_timing.txt", "w");', "timing = 0;"))
    with pytest.raises(BenchError, match="wrote no colour_timing.txt"):
        run_bench(tmp_path / "run", [source], ["top"])


def test_compile_error_fails(tmp_path):
    source = write(tmp_path, "top.sv", BENCH.replace("endmodule", ""))
    with pytest.raises(BenchError, match="iverilog exited"):
        run_bench(tmp_path / "run", [source], ["top"])


def test_fatal_run_fails(tmp_path):
    source = write(tmp_path, "top.sv", BENCH.replace("$finish;", "$fatal(1, \"stopped\");"))
    with pytest.raises(BenchError, match="vvp exited"):
        run_bench(tmp_path / "run", [source], ["top"])


def test_missing_source_fails(tmp_path):
    with pytest.raises(BenchError, match="missing source"):
        run_bench(tmp_path / "run", [str(tmp_path / "none.sv")], ["top"])


def test_main_needs_a_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert main([]) == 1
    assert "no run folder" in capsys.readouterr().err


def test_main_prints_counts_and_gates_only_when_asked(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(meas.logic, "run_bench", lambda folder: {"checks": 9, "failures": 2, "unknown_outputs": 0})
    assert main(["--dir", str(tmp_path)]) == 0
    assert capsys.readouterr().out.splitlines() == ["checks = 9", "failures = 2", "unknown_outputs = 0"]
    assert main(["--dir", str(tmp_path), "--require-zero"]) == 1
    monkeypatch.setattr(meas.logic, "run_bench", lambda folder: {"checks": 9, "failures": 0, "unknown_outputs": 1})
    assert main(["--dir", str(tmp_path), "--require-zero"]) == 1
    monkeypatch.setattr(meas.logic, "run_bench", lambda folder: {"checks": 9, "failures": 0, "unknown_outputs": 0})
    assert main(["--dir", str(tmp_path), "--require-zero"]) == 0


def test_main_fails_on_a_broken_run(monkeypatch, tmp_path, capsys):
    def broken(folder):
        raise BenchError("vvp exited 1")
    monkeypatch.setattr(meas.logic, "run_bench", broken)
    assert main(["--dir", str(tmp_path)]) == 1
    assert capsys.readouterr().err.strip() == "logic: vvp exited 1"
