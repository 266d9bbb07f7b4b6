# Array transfer: the sink bias did not reach the array's nsink

## Seen

The array_transfer bench hangs the rest of the array's nsink on the sink-bias generator (239 rows
of 319 sinks, their row wires and pass switches, in four groups along a 4.8 mm feed of 300 ohm and
1 pF), draws 319 more columns' vddp and vdda currents through the common impedance, and swings
the load pixels with the inverted field of a flat image (code 0 in every frame, so the electrodes
go 0.94 V to 2.85 V and back). With the row slice's earlier generator, eight 0.5 uA units into ten
sink diodes (the cell of commit fbbaa7e), the run at tt gave:

| figure, tt | earlier generator | follower with boost |
|---|---|---|
| nsink_settle_mv (3 us after sinks on) | 1059 | 1.908 |
| nsink_xf_off_mv | 973.8 | 1.687 |
| error_rise_mv | 347.7 | -0.16 |
| error_fall_mv | 2050 | -6.334 |
| vddp_headroom_v | 1.323 | 1.211 |

## Cause

At transfer every row's nsink is discharged and then recharged from the one generator: 76,800
sink gates and their wires, about 0.69 nF. 4 uA charges that by about 6 mV a microsecond, so the
sinks stay near off for the whole transfer; a falling electrode has nothing to pull it down and a
rising one overshoots through the follower. The generator's PMOS mirror also took its gate from a
diode on vdda while its sources sat on vddp, so a vddp sag under the array's transfer current
moved every sink (design review, findings 23 and 26).

## Fix

cells/bias_level_shift.spice:

- a vddp-side reference (two 0.5 uA units of the ibias mirror on vddp, pdp), from which every vddp
  device of the generator mirrors;
- eight pdp units into a level shift at the follower's own density over ten copies of the pixel
  sink (vsink_ref), and a 20 um follower from vddp onto the row line with 4 uA standing, so the
  line carries the program level that the old diode gave;
- a boost from sinks on to xf off: 24 more follower and sink widths at the same density, 96 uA,
  which settle the array's nsink with a time constant near 0.35 us; the follower's pull-up, limited
  by its drain switch to a few mA, charges the lines from 0 V in about 0.2 us;
- transfer drivers whose xf rises fast to 1.3 V, below any pixel's turn-on, and then at about
  7 V/us, so the array's electrode charge comes over about 0.35 us; xf_b follows once xf is near the
  top. Both turn off at full strength, which keeps the charge split that the pixel's dummies are
  sized for.

Its standing current (13.52 uA on vddp with the reference, sink_bias_ua of the codes bench at tt) and the boost during transfer count
in the channel's power by the array's partition (note on the channel power).

## Runs

`signoff sim signoff/iseline.toml array_transfer --corner tt` with the earlier cell in place (left
column) and as committed (right column, `--out build/signoff/arr_tt2`); `--corner slow,fast -j2`
before the column's write–sense coupling was moved (note on the column capacitance), which moved the
tt figures by at most 0.09 mV:

| figure | slow | fast |
|---|---|---|
| error_max_mv | 5.296 | 7.015 |
| nsink_settle_mv | 1.705 | 2.152 |
| nsink_xf_off_mv | 1.543 | 1.895 |
| vddp_low_v against c1_high_v | 4.269 against 3.8 | 5.303 against 3.642 |
| vddp_headroom_v | 0.5608 | 1.894 |

The rows array_electrode_error (at most 20 mV), array_vddp_headroom (at least 0.5 V) and
array_nsink_settling (at most 4 mV) judge these at every corner. The planted fault
sink_boost_switch_phase takes the boost's drain switch from the wrong phase; at tt it gave
nsink_settle_mv 357.7 and error_max_mv 152.4, and the row array_nsink_settling caught it.

The shifters bench (`signoff sim signoff/iseline.toml shifters --corner slow,tt,fast -j 3`, with xf_l
into 1 pF on each half) stopped once these drivers were in: its measurement looked for every edge within
0.9 us of the input, and xf_b's edge is now later by design. meas/shifters.py now times the transfer
line in a 2 us window of its own and prints its figures apart (xf_delay_max_ns, xf_skew_max_ns,
xf_half_alone_max_ns, xf_edge_max_ns), so the other lines' maxima stay what they judged. In that run,
slow, tt and fast:

| figure | slow | tt | fast |
|---|---|---|---|
| xf rising, 10 to 90 % from the input's mid-point, us | 0.001 to 0.373 | 0.001 to 0.414 | 0.001 to 0.454 |
| xf_b falling, 90 to 10 % from the input's mid-point, us | 0.708 to 1.344 | 0.752 to 1.46 | 0.775 to 1.55 |
| xf and xf_b at turn-off, 50 % from the input's, ns | 3.0, 1.6 | 2.6, 1.4 | 2.5, 1.3 |
| delay_max_ns, skew_max_ns, row_edge_max_ns of the other lines | 3.19, 1.64, 2.04 | 2.84, 1.50, 1.98 | 2.71, 1.49, 2.01 |
| state_errors, sink_errors | 0, 0 | 0, 0 | 0, 0 |

xf, the NMOS halves that carry the electrode's charge, rises within the 0.5 us that the transfer's 15 us
allows for it. xf_b, the PMOS halves that finish the high levels, is down 1.3 to 1.6 us after the input:
beyond that 0.5 us. The transfer's 15 us holds it, and array_electrode_error judges the electrode after
it at every corner; no run here tried a faster xf_b against the inrush.

The boost's size against the power-up bench's vddp peak is in the note on the power-up peak at
transfer.
