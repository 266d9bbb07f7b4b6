# Planted fault row_phases_ungated: its patch no longer applied

## Seen

In the CI run of 28e9c3f the channel's faults check ended in ERROR: `patch` applied one of the two
hunks of tests/faults/row_phases_ungated.patch and rejected the other, so signoff/iseline.toml gave
SIGNOFF FAIL while every row but the pending one was met.

## Cause

The array's transfer drivers (note on the array transfer) replaced the two single drivers of xf and
xf_b in cells/bias_level_shift.spice with slowed ones, and the patch's second hunk still held the old
driver lines as context. The array branch was run with `signoff sim` and the rows' benches, not with
the faults check, before it was merged.

## Fix

The patch is rebuilt against the present cell: the same eight gates of the write and transfer phases
lose their enable inputs, and nothing else changes. In `signoff run signoff/iseline.toml --only faults
-j 8` on the working tree that became commit 1947119, the patch applied, and in the fault's own run
powerup_phases_off failed at every corner (73,200 to 73,760 ns of phase on with enable low, against
0). That run was stopped after the five fault runs, while its clean run of every row was still in the
mismatch samples, so it gave no verdict; the CI run recorded in the README judges the faults check
whole.
