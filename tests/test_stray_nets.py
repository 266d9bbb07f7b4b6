import pytest

from meas import stray_nets

CELL = """* cell, extracted
.subckt cell a b vss
X0 a g n1 vss sky130_fd_pr__nfet_g5v0d10v5 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.5
X1 n1 vss sky130_fd_pr__cap_mim_m3_1 l=18 w=6.6
R0 g b 12.5
Cw0 a b 1.2e-16
Cw1 n1 vss 2e-15
{extra}Rsubstrate sub 0 1m
Cw2 a sub 1e-15
.ends cell
"""

FLOATING = """Cw8 line_a a 2.3e-15
Cw9 line_a vss 1.1e-15
Rfloat0 line_a 0 1e15
"""

SECOND = """Cw10 line_b b 4e-16
Rfloat1 line_b 0 1e15
"""


def test_clean_cell_has_none():
    assert stray_nets.stray_nets(CELL.format(extra=""), "cell") == []


def test_floating_line_is_found():
    assert stray_nets.stray_nets(CELL.format(extra=FLOATING), "cell") == ["line_a"]


def test_two_floating_lines_count_two():
    assert stray_nets.stray_nets(CELL.format(extra=FLOATING + SECOND), "cell") == ["line_a", "line_b"]


def test_net_reached_through_a_resistor_is_not_stray():
    # g reaches the gate directly, and piece only through a wire resistor to it
    extra = "R1 g piece 3.1\nCw11 piece vss 5e-16\n"
    assert stray_nets.stray_nets(CELL.format(extra=extra), "cell") == []


def test_leak_does_not_tie_a_net():
    extra = "Cw12 line_c a 1e-15\nRleak line_c vss 2G\n"
    assert stray_nets.stray_nets(CELL.format(extra=extra), "cell") == ["line_c"]


def test_continuation_lines_are_joined():
    text = CELL.format(extra="").replace(" ad=0.12 pd=1.42", "\n+ ad=0.12 pd=1.42")
    assert stray_nets.stray_nets(text, "cell") == []


def test_unused_port_is_not_stray():
    text = CELL.format(extra="").replace(".subckt cell a b vss", ".subckt cell a b spare vss")
    assert stray_nets.stray_nets(text, "cell") == []


def test_missing_subckt_fails():
    with pytest.raises(stray_nets.NetlistError, match="no subckt"):
        stray_nets.stray_nets(CELL.format(extra=""), "pixel")


def test_cut_netlist_fails():
    text = CELL.format(extra="").replace(".ends cell\n", "")
    with pytest.raises(stray_nets.NetlistError, match="no .ends"):
        stray_nets.stray_nets(text, "cell")


def test_garbled_value_fails():
    with pytest.raises(stray_nets.NetlistError, match="unreadable"):
        stray_nets.stray_nets(CELL.format(extra="R2 g b ohms\n"), "cell")


def test_missing_file_fails(tmp_path, capsys):
    assert stray_nets.main([str(tmp_path / "none.spice"), "cell"]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_command_prints_the_count(tmp_path, capsys):
    path = tmp_path / "cell.spice"
    path.write_text(CELL.format(extra=FLOATING))
    assert stray_nets.main([str(path), "cell"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == "stray_nets = 1"
