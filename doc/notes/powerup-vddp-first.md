# Power-up: vddp ahead of vdda asserts every row phase

## Seen

The powerup deck, run once with vddp ramped at 1 us and vdda only at 26 us (vddl with vdda, enable low throughout), asserted xf, wr and rd at vddp while vdda was down, raised nsink_g to 3.8 V and drew 2.7 mA from vddp with vdda at 0. As vdda rose the current peaked at 7.2 mA (1 us average) and fell back once vdda passed about 2.5 V. Over 320 columns that is 0.9 to 2.3 A, and every pixel's transfer and write switches conduct together.

## Cause

The row slice in cells/bias_level_shift.spice drives the row lines from vddp, but takes their inputs from gates on vdda. With vdda at 0 those inputs are low, so every driver pulls its line to vddp, and the enable gating, which also sits on vdda, cannot hold them off. The sink pass devices then connect nsink_g to vsink_row, whose PMOS mirror on vddp has its gate at 0 and pulls the line up to 3.8 V.

## Fix

None in the block yet. The powerup bench ramps vddp together with vdda, as the interfaces treat vddp as equal to vdda. Either vddp must never lead vdda in the system, or the row slice must be gated by enable on vddp itself (a NAND on vddp taking the vdda request and a vddp copy of enable, so that a missing vdda leaves every row line low).

## Run

`benches/powerup.sp` with the part-a ramp of vdda moved from 1 us to 26 us and the run cut at 60 us, through `signoff sim` at tt. The figures were read from that run's waveforms.
