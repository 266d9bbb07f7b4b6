# C1 hold in the droop bench

## Seen

The first droop bench read c1_hold_mv = 33.8 at tt and 70 C, against 1 mV in the error budget, while the droop on C2 was 0.4 mV.

## Cause

Most of it was the bench. C1 was rewritten after the transfer with the sink off, so the follower's source sat at the transferred level. Once the sink is off, fs floats and drifts by up to 0.7 V under the sense TG's leakage. The follower's body is fs, so all of its gate capacitance couples C1 to fs, and C1 followed by about 5 %. The excursion reverses when the next transfer turns the sinks on, because the charge on C1 is kept.

## Fix

The bench rewrites C1 with the sink on, as in program, releases the sink 0.5 us after write off, and turns it on again 5.4 ms later as the next transfer would. c1_hold_mv compares C1 between those two moments and reads 0.48 mV at tt. The excursion with the sink off is still printed as c1_swing_mv (17 mV) and gates nothing.

## Second fault: gmin in the rerun

The repeat at gmin 1e-16 first printed figures equal to the fourth digit. A `reset` between the runs brings back the gmin of the deck's `.option` line, so the rerun was at 1e-15 again. Without the reset, a trial at gmin 1e-12 read 80 mV of droop, which shows that the option then takes effect. The deck has no reset.

## Runs

`signoff sim signoff/iseline.toml droop --corner tt --out build/work/pixel`, and the gmin trial in `build/work/pixel_dev/gmin`.
