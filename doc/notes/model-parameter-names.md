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

Open. The name lookup must become an `if` chain of string comparisons, or another form that Icarus
compares by value, before the model bench loads fitted parameters.

## Run

`make test-logic`, then in build/logic `vvp -n logic.vvp +model_parameters=offset.txt` with
offset.txt holding `dac_offset_mv 45` (Icarus 13.0).
