# Settle bench: one of its two steps was no step

## Seen

The settle deck's programs ended at 2.85, 0.95 and 0.95 V, so its "step up" was a step down and
its "step down" no step at all; the write-line slope of that frame (0.27 V/us) was the slope of a
line that did not move.

## Cause

The deck chose its codes for the inversion phase opposite to the one the sequencer starts in: the
first measured frame is latched while pol is high and is not inverted.

## Fix

Code 0 in every frame gives 0.95, 2.85 and 0.95 V. meas/settle.py now fails unless the programs
are a full-scale step up and then down (1.8 V or more each), with a test that holds both wrong
orders.

## Run

`signoff sim signoff/iseline.toml settle --corner tt` (build/work/lead/settle3): finals 0.95, 2.85,
0.95 V, error_mv 0.059, write slope 1.28 V/us.
