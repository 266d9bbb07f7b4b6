# Column loop: phase margin at fast with the drawn amplifier

## Seen

With the drawn column amplifier, the drawn pixel and the live sink biased as the row slice biases it
(a 0.4 uA diode, about 0.41 uA in the follower), the loop bench read a least phase margin of 56.1
degrees at fast against the specification's 55, and 55.2 degrees at the crossing ff, 70 C, 4.5 V.

## Cause

At 70 C the follower's gm falls to 6.3 uS at 0.41 uA, so its pole on the sense line falls to about
0.7 MHz, while the faster PMOS input pair of the mismatch fix and the low-capacitance corner moved the
loop's crossing up to 305 kHz at the middle code.

## Fix

The Miller capacitors of cells/column_amp.spice and layout/column_amp.tcl grew from 30 to 34 um squares.
The crossing falls to about 265 kHz at fast. Slew stays above 1.1 V/us both ways at every corner.

| run | 30 um | 34 um |
|---|---|---|
| loop, pm_min_deg, schematic, fast | 57.64 | 65.25 |
| loop, pm_min_deg, extracted, slow / tt / fast | 70.06 / 63.93 / 56.10 | 77.38 / 71.54 / 63.92 |
| loop, pm_min_deg, extracted, ff 70 C 4.5 V | 55.21 | 63.11 |
| amp, slew up and down (V/us), schematic, slow | | 1.35, 1.19 |

## Run

`signoff sim signoff/iseline.toml loop --corner tt,slow,fast -j 3` (with `--schematic` for the
schematic rows), `signoff sim signoff/iseline.toml amp --corner slow,tt,fast --schematic -j 3`, and the
crossing through a configuration with that corner (doc/notes/crossings.md). `signoff run
signoff/column_amp.toml` ends SIGNOFF PASS with the 34 um capacitors (area 60619 um2).
