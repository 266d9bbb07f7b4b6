# Pixel: a droop fault that can be drawn

## Seen

The droop row's planted fault tied the transfer pmos's body to vss in the schematic. The drawn pixel
sits wholly in deep n-well, and every n-well in it joins the deep n-well on vddp, so no pmos body can
be drawn on vss alone. The nearest slip that can be drawn, the pixel's n-well tap strapped to the vss
strip, puts every pmos body on vss. Planted in both views, it matched in LVS, but C1 could not be
written above about 1.1 V, both electrodes sat at 0.11 V through the whole run, and the droop row read
10.3 mV against its 20 mV limit, so the fault was not caught.

## Cause

The droop row measures the change of a held level. A slip that stops the pixel from reaching any
level leaves nothing to droop.

## Fix

The planted fault carries the transfer pmos's gate to xf instead of xf_b, in the schematic and in the
layout script (tests/faults/transfer_pmos_gate_xf.patch). The pixel still transfers through the nmos
half, and through the hold the pmos conducts, so the electrode follows fs when C1 is rewritten: the
droop row reads 2588 to 2661 mV at slow, tt and fast.

## Run

The n-well tap fault: `signoff sim signoff/iseline.toml droop --corner tt` in a patched copy of the
project after `make layout`. The gate fault: `signoff run signoff/iseline.toml --only faults -j 1`,
whose run on the patched copy (build/work/faults) gave the figures above. Its clean run of the whole
specification was stopped, because that repeats every bench; the droop row reads 4.5 to 5.6 mV without
the fault.
