# Channel model: every fitted parameter lands in vref0

## Seen

The logic bench's image, run with a parameter file that holds the single line `dac_offset_mv 45`,
printed `VVP ERROR: %cmp/u operand width mismatch` once for the line and then read every programmed
row against a VCOM of 45 V. The bench itself loads no parameters, so its figures are not affected.

## Cause

`set_parameter` in model/channel.sv picks the parameter with `case (name)` on a `string`. Icarus
13.0 compares the string as a vector of width zero, so the first item (`"vref0"`) matches every name,
and the value is written to `vref[0]`. A minimal module with the same `case` shows it, while an
`if (name == "...")` chain selects the right item.

## Fix

`set_parameter` compares the name with each parameter's in an `if` chain. The same run with
`dac_offset_mv 45` and `amp_gain_low_db 90` in the file then moves every level of the codes frames
by 45 mV on benches/model_codes_tb.sv, with VCOM at 0.9 and 2.9 V.

## Run

`make test-logic`, then in build/logic `vvp -n logic.vvp +model_parameters=offset.txt` with
offset.txt holding `dac_offset_mv 45` (Icarus 13.0).
