# Codes measurement: the drawn selector returned current to vdda

## Seen

The first codes run on the extracted selector and DAC (`signoff sim signoff/iseline.toml codes --corner
slow,tt,fast -j 3`) finished its deck at every corner, and then its measurement stopped with "selector
delivers 0.001151 uA in window 1 of frame 1: its probe sign is wrong" (0.00117 and 0.001158 uA at fast
and tt).

## Cause

The selector's and the DAC's vdda reach only the n-wells of their PMOS. The schematics drew no current
there, but the extractions couple those wells to the 5 V select and bit lines. A window's average then
holds the charge that the edges inside it move through that coupling, about 1 nA back into vdda in the
line window. The sign check took anything beyond the 1 nA that reads as zero as a swapped probe.

## Fix

meas/codes.py judges a block's probe sign beyond 10 nA (RETURN_FLOOR). A swapped probe of any block
that draws real current (the amplifier's 11 uA, say) still fails, and tests/test_codes.py holds a
returned 3 nA that passes and 20 nA that fails. Measured again on the same run folders, the codes
figures were 5.84, 5.03 and 7.85 mV at slow, tt and fast, as the CI run of 6ce1da5 then printed.
