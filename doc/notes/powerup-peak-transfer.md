# Power-up bench: the vddp peak at transfer passes 350 uA once the sinks conduct

## Seen

With the sink-bias generator that settles the array's nsink (note on the array transfer), the
powerup bench's largest 1 us average of the vddp current rose from 136.3 uA at tt (CI run of
56a7270) to 445 uA, against the project row powerup_peak_vddp of at most 350 uA. The peak is not in
a supply ramp: it is the one transfer of each part with enable high, the window from about 0.1 to 1.1 us after
sinks on.

## Cause

The row judges the whole powerup run, so it holds the channel's normal transfer draw, and the
350 uA bound was set at about twice the transfer peaks of the earlier generator (note on the
power-up latches). That generator charged nsink at a few mV a microsecond, so the column's
240 followers were still near off while the electrodes took their charge: about 115 pC came in
0.1 us and the column drew its 92 to 100 uA of follower current only about 2 us later. Now, split by the supply
probes at tt (`signoff sim signoff/iseline.toml powerup --corner tt` with the probes saved):

- the column's 240 followers at their program current, about 105 uA from sinks on to xf off;
- the load electrodes' charge from 0 V at the first transfer after power-up, about 111 pC over the
  0.35 us xf ramp;
- the generator's boost, 96 uA, and its standing 13.5 uA, counted whole in this one-channel bench,
  where in the array they are shared by 320 columns;
- about 85 uA more in the row slice from sinks on until xf is up (the xf drivers, the lines and
  the generator's follower together), which these runs did not split further.

## Attempts

The boost is the largest part of this draw that is not the pixels' own. Three sizes, each
with the array_transfer and powerup benches at slow, tt and fast (`signoff sim signoff/iseline.toml
array_transfer powerup --corner slow,tt,fast -j4`, the boost's follower and sink widths scaled):

| boost | powerup peak_vddp_ua, slow / tt / fast | array nsink_settle_mv, slow / tt / fast |
|---|---|---|
| 96 uA (committed) | 389 / 445 / 481.2 | 1.705 / 1.908 / 2.152 |
| 48 uA | 305.9 / 360 / 392.1 | 3.47 / 4.0 / 4.794 |
| 24 uA | 270.9 / 324 / 362.5 | 10.54 / 12.5 / 15.51 |
| none (switches removed) | not run / 299.2 / 336.5 | not run |

No size meets both rows: the array's nsink needs the boost's gm (about 2.5 mS into 0.69 nF), and
even with no boost at all the fast corner's peak, pixels and electrode charge alone, is within
14 uA of the bound. The bound is not raised. powerup_peak_vddp stands in signoff/pending with the
committed design's best figure, 481.2 uA at fast; the boost stays at 96 uA, because the array rows
are the specification's electrode error at transfer and the 48 uA boost already misses nsink's
4 mV at fast.

A path that may close it later: a generator whose gm comes from a loop rather than from its
standing current (an error amplifier around a small follower), so that its draw at transfer falls
to a few uA; the fast corner still leaves no more than about 14 uA for it and the xf lines.
