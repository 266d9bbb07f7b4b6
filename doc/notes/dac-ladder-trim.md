# C-2C DAC: steps unequal with the loads of the real output

## Seen

The first dac bench, with the segment selector and 40 fF of wire on vdac, gave codes whose
steps within a segment differed by several mV from a quarter of the segment.

## Cause

A C-2C ladder divides exactly only when each node sees the capacitance the ladder assumes.
The output's wire and the bottom plates of the MIM units (about 20 fF a unit) add to the nodes,
so the termination and the bridge units must be sized against the loads, not drawn equal to the unit.

## Fix

cells/c2c_dac.spice sizes the termination at 19.47 um and the bridges at 22.56 and 22.5 um for
40 fF on vdac and 20 fF of bottom plate a node; each size has its reason beside it.

## Run

`signoff sim signoff/iseline.toml dac --corner tt`: largest level error 0.63 mV, smallest step 99.9 mV.

## Seen again with the drawn amplifier (not retrimmed)

With the extracted column_amp, the codes bench at tt (`signoff sim signoff/iseline.toml codes --corner tt`,
before the Miller capacitors were enlarged) read vdac at write-off up to 3.3 mV below its level. The extracted
netlist puts 57 fF of wiring capacitance on the amplifier's input inp (14 fF of it to vss, the rest to nodes of
the amplifier that move with it), against the 40 fF that the trim assumes on vdac. The ladder was not retrimmed
in this issue: the worst electrode error of that run is 7.24 mV at tt, inside the stretch row of 10 mV. A retrim
against the extracted load is left for when the DAC itself is drawn.

In the CI run of commit cbca5fc (34 um Miller capacitors), vdac at write off was within 2.24, 3.35 and 4.71 mV
of its level at slow, tt and fast, and at the end of sample within 9.43, 11.78 and 14.51 mV; the worst electrode
error was 5.18, 7.36 and 9.36 mV, so the stretch row is met at fast with 0.64 mV to spare, and the DAC's share is
the first place to look for more.

## Replaced by the drawn ladder

The odd unit sizes above are gone. The drawn DAC has equal 22 um units and adds 2 um trim units beside
its bit plates instead, trimmed from its own extraction and the extracted amplifier's mean input load
(note on the drawn DAC's bit weights).
