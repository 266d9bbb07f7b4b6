# Column rails: loaded against ideal

The column netlist carries each segment's vddp and vss strap resistance, so that the sink current of
every row at transfer and the live row's current in program flow through the rails as they do in the
array. The codes bench was run once as it stands and once with both straps at 1 mohm a segment, with
every other part of the channel the same (the pixel extracted, column_amp as schematic).

| frame (written level) | loaded rails (mV) | ideal rails (mV) | difference (mV) |
|---|---|---|---|
| 0 (level 0) | -5.22 | -4.00 | -1.22 |
| 1 (level 15) | +4.77 | +5.77 | -1.00 |
| 2 (level 0 after 15) | -5.59 | -4.39 | -1.20 |
| 15 (level 8) | -1.04 | +0.47 | -1.51 |
| 16 (level 7) | +0.51 | +2.03 | -1.52 |
| worst of 17 | 5.59 | 5.77 | |

The rails move every level down by 1.0 to 1.5 mV. The plan's error budget gives 1 mV to the follower's
program-to-transfer difference with the ground drop at transfer included, so the rails take that and up
to 0.5 mV more. The worst electrode error does not grow, because the shift is of one sign and the
extracted pixel's errors at the two ends of the range are of opposite signs. At transfer each column's
240 sinks draw about 100 uA through the vddp strap (8 segments of 40.5 ohm), so the far end of vddp
sits up to about 30 mV low, by hand arithmetic. That was not probed in these runs.

## Run

`signoff sim signoff/iseline.toml codes --corner tt -j 1` on main after the pixel was drawn, and the
same command on a copy of that tree whose benches/column.spice has `column_vddp_r` and `column_vss_r`
at 1m.
