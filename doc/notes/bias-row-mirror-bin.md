# Row sink bias: one wide mirror device ran short

## Seen

The shifters bench at tt printed sink_errors = 3: with rd or sink asserted, nsink and nsink_g sat at
1.074 V against 1.124 V on vsink, which the live sink's gate should copy. The codes bench read the
follower at 0.41 uA, where the plan has about 0.5 uA.

## Cause

The row slice's sink bias took ten times the 0.5 uA unit from one 20/4 PMOS. The kit's models are
binned by width, and the 20 um device falls in another bin than the 2 um units of the mirror, so it
gave 18 % less than ten units. Its ten 0.42/4 diodes then sat 50 mV low.

## Fix

The row bias in cells/bias_level_shift.spice is made of repeated 2/4 units, as the rest of the mirror
is. Eight units into the ten diodes set 0.4 uA a diode, which is about 0.44 uA in a pixel sink at its
higher drain voltage. This leaves the follower 12 % under the 0.5 uA stretch figure and keeps the
transfer current of the array near 34 mA. Nine units gave 0.496 uA in the pixel at tt, too close.

## Run

`signoff sim signoff/iseline.toml shifters --corner tt`: sink_errors 0, vsink_v 1.124.
`signoff sim signoff/iseline.toml codes --corner tt -j 1`: follower_ua 0.4406, error_max_mv 9.771,
vddp_line_ua 6.48 (one sink a line, since the sequencer now asserts sink only at transfer),
vddp_blank_ua 78.2.
