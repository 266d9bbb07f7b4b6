# Power-up: vddp ahead of vdda asserts every row phase

## Seen

The powerup deck, run once with vddp ramped at 1 us and vdda only at 26 us (vddl with vdda, enable low throughout), asserted xf, wr and rd at vddp while vdda was down, raised nsink_g to 3.8 V and drew 2.7 mA from vddp with vdda at 0. As vdda rose the current peaked at 7.2 mA (1 us average) and fell back once vdda passed about 2.5 V. Over 320 columns that is 0.9 to 2.3 A, and every pixel's transfer and write switches conduct together.

## Cause

The row slice in cells/bias_level_shift.spice drives the row lines from vddp, but takes their inputs from gates on vdda. With vdda at 0 those inputs are low, so every driver pulls its line to vddp, and the enable gating, which also sits on vdda, cannot hold them off. The sink pass devices then connect nsink_g to vsink_row, whose PMOS mirror on vddp has its gate at 0 and pulls the line up to 3.8 V.

## Fix

The last gate of every row line in cells/bias_level_shift.spice now sits on vddp and takes enable there
as well: a NAND2 on vddp ahead of each n-half driver (wr, rd, xf) and a NOR2 ahead of each p-half driver,
with a vddp copy of enable, and a NOR2 for the sink gate. With vdda at 0 every vdda gate is low, so each
n half goes low and each p half high whatever the vdda side holds. The row sink mirror on vddp opens only
with enable, through one switch in its sources, because its gate sits at 0 while vdda is down. Enable is
low until vdda is good, as the power control drives it. Both halves of every row TG still pass through
the same number of gates.

The powerup bench's part b now ramps vddp 13 us ahead of vdda, and each phase is judged once the rail
of its own drivers is up, so that a row line driven while vdda is down counts.

## Run

`benches/powerup.sp` with the part-a ramp of vdda moved from 1 us to 26 us and the run cut at 60 us,
through `signoff sim` at tt, before the fix. The figures were read from that run's waveforms.

After the fix, `signoff sim signoff/iseline.toml powerup --corner tt -j 1`: overlap_ns 0,
phase_on_enable_low_ns 0, peak_vddp_ua 131.5 (at transfer, 9.8 while enable is low), peak_vdda_ua 39.2.
The same run on a copy with tests/faults/row_phases_ungated.patch applied: phase_on_enable_low_ns
73160, overlap_ns 25070, peak_vddp_ua 1230. `signoff sim signoff/iseline.toml shifters --corner
tt,slow,fast`: delay_max_ns 2.84, 3.19 and 2.71, skew_max_ns 1.50, 1.64 and 1.49, state_errors and
sink_errors 0.
