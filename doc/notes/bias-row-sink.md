# Readback: the live sink ran short for the first microseconds of program

## Seen

The settle bench at tt gave 51.7 mV at 5 us after program opens against a 10 mV limit. The sense
line opened above its final value (2.90 V against 2.85 V) and fell slowly for several microseconds.

## Cause

The live row's nsink line carries 320 sink gates and its wire, about 1.3 pF. It was connected to
vsink, a 0.42/4 diode at 0.5 uA, only when rd rose. The line took charge from the diode node and
recharged at 0.5 uA, about 2.6 us for 1 V, so the follower ran at less than its program current
while the loop was settling, and the sense line had to follow the current as it came up.

## Fix

The row slice in cells/bias_level_shift.spice has its own sink bias on vddp, as row drivers are
supplied: ten units of the 0.5 uA mirror into ten copies of the sink's own 0.42/4 geometry. The
gate voltage is the same, the line recharges in about 0.3 us and settles with a 40 ns time
constant. The amplifier's replica sink keeps the 0.5 uA diode on vdda. The 5 uA comes from vddp.
The specification leaves only the pixels out of channel power, so this current counts in it: under
the array's partition the row bias is shared by the array, and one 320th of it falls to the channel.

## Run

`signoff sim signoff/iseline.toml settle --corner tt`: error_mv 0.059 with the full-scale step up
and down (build/work/lead/settle3); the codes bench at tt moved from 14.4 to 10.3 mV worst error.

## Since

The array transfer bench showed that this generator cannot serve the array's nsink at transfer
(0.69 nF), and that its mirror took its gate from vdda. It is replaced by a follower on vddp with a
boost at transfer, every vddp device mirroring a reference on vddp (note on the array transfer).
The row line still carries the same program level, from ten copies of the sink's 0.42/4 geometry.
