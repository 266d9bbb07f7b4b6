import pytest

from meas import replay

NAMES = list(replay.OUTPUTS.values())


def vcd(changes=(), initial=None, scale="1 ps", values=None):
    codes = [chr(ord("!") + index) for index in range(len(NAMES))]
    header = [f"$timescale {scale} $end"]
    header += [f"$var wire 1 {code} xchan.xseq.xcore.{name} $end" for code, name in zip(codes, NAMES)]
    body = ["$enddefinitions $end", "$dumpvars"]
    start = initial or {}
    body += [f"{start.get(name, 0)}{code}" for code, name in zip(codes, NAMES)]
    body.append("$end")
    for time, name, value in changes:
        body += [f"#{time}", f"{value}{codes[NAMES.index(name)]}"]
    return "\n".join(header + body) + "\n"


def test_reads_initial_values_and_changes():
    events = replay.read_vcd(vcd([(1081250, "d_fb_rep", 1), (20456250, "d_wr", 1), (37706249, "d_wr", 0)],
                                 initial={"d_pol": 1}))
    assert events["d_fb_rep"] == (0, [(pytest.approx(1.08125e-6), 1)])
    assert events["d_wr"][1] == [(pytest.approx(20.45625e-6), 1), (pytest.approx(37.706249e-6), 0)]
    assert events["d_pol"] == (1, [])


def test_timescale_is_read():
    events = replay.read_vcd(vcd([(1500, "d_xf", 1)], scale="1 ns"))
    assert events["d_xf"][1] == [(pytest.approx(1.5e-6), 1)]


def test_unknown_value_fails():
    with pytest.raises(ValueError):
        replay.read_vcd(vcd([(1000, "d_rd", 1)]).replace("#1000\n1", "#1000\nx"))


def test_missing_output_fails():
    text = vcd().replace("xchan.xseq.xcore.d_sink", "xchan.xseq.xcore.d_lamp")
    with pytest.raises(ValueError):
        replay.read_vcd(text)


def test_garbled_body_fails():
    with pytest.raises(ValueError):
        replay.read_vcd(vcd().replace("$enddefinitions $end", ""))
    with pytest.raises(ValueError):
        replay.read_vcd(vcd() + "#100\nnonsense\n")


def test_ramps_follow_each_change():
    points = replay.ramp_points(0, [(2e-6, 1), (5e-6, 0)])
    assert points == ["0", "0", "2e-06", "0", "2.001e-06", "{vddl}", "5e-06", "{vddl}", "5.001e-06", "0"]
    assert replay.ramp_points(1, []) == ["0", "{vddl}"]


def test_changes_closer_than_an_edge_fail():
    with pytest.raises(ValueError):
        replay.ramp_points(0, [(2e-6, 1), (2.0005e-6, 0)])


def test_core_drives_every_output():
    events = {name: (0, []) for name in NAMES}
    events["d_xf"] = (0, [(3e-6, 1)])
    core = replay.replay_core(events)
    assert core.count("\nvr_") == len(replay.OUTPUTS)
    assert "vr_q_xf q_xf vss pwl(0 0 3e-06 0 3.001e-06 {vddl})" in core
    assert core.splitlines()[-1] == ".ends sequencer_core"


DECK = """channel deck
.include benches/channel.spice
.include benches/sequencer_core.spice
vdd vdda 0 5
fother vddp vss v.xchan.vprobe_column 319
+ more
rkeep a b 1k
xrest rest gate vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1
.control
save electrode
tran 10n 155u 0 200n
meas tran e find v(electrode) at=150u
.endc
.end
"""


def test_logic_deck_keeps_the_inputs_and_records_the_outputs():
    text = replay.logic_deck(DECK)
    assert ".include benches/channel_logic.spice" in text and "benches/channel.spice" not in text
    assert "fother" not in text and "+ more" not in text and "rkeep a b 1k" in text and "xrest" not in text
    assert "tran 10n 155u 0 40n" in text and "meas tran" not in text
    assert "eprvcd xchan.xcore.d_sel0" in text and ".option rshunt=1e12" in text


def test_logic_deck_needs_one_tran_and_the_channel():
    with pytest.raises(ValueError):
        replay.logic_deck(DECK.replace("tran 10n", "tran 10n 1u\ntran 10n"))
    with pytest.raises(ValueError):
        replay.logic_deck(DECK.replace(".include benches/channel.spice\n", ""))


def test_corner_keeps_parameters_and_temperature():
    header = ".param vdd=4.5\n.include models.spice\n.temp 0\n.option seed=1\n"
    assert replay.corner_lines(header) == ".param vdd=4.5\n.temp 0\n"
    with pytest.raises(ValueError):
        replay.corner_lines(".param vdd=4.5\n")


def test_analog_deck_needs_the_core_include():
    with pytest.raises(ValueError):
        replay.replace_once(DECK.replace(replay.CORE, ""), replay.CORE, ".include x")
