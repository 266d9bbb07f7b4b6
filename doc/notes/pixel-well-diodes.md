# Pixel well junctions

## Seen

The first column netlist had no operating point. A single pixel load standing for 30 pixels drew 0.89 mA from vddp at transfer, where its sinks carry 17 uA, and smaller loads gave NaN.

## Cause

The kit's `sky130_fd_pr__model__parasitic__diode_pw2dn` and `sky130_fd_pr__diode_pw2nd_05v5`, placed between the follower's p-well (fs) and the deep n-well (vddp), carry a series resistance so small that with the anode away from ground the solution holds roundoff currents. A lone diode at 1.4 V anode and 5 V cathode read 488 uA (exactly 2^-11 A), and the same diode with its anode at 0 V read the expected picoamperes. The deep n-well to substrate diode has its anode on vss and behaved.

## Fix

The p-well and deep n-well junctions are given as capacitors (`cj_pwell`, 24 fF, and `cj_dnwell`, 26 fF, per pixel) at the values the kit's diodes give in an AC run with the anode grounded (72 um2 of p-well at 3 V reverse, 120 um2 of deep n-well at 5 V). Their leakage from the kit's saturation currents is under 0.1 pA at 70 C and goes into nodes that are driven, so it does not enter the droop figure.

The drawn pixel's schematic has neither capacitor, because LVS refuses ideal elements, and its extraction
carries the deep n-well's junction to the substrate. pixel_load keeps the p-well one, scaled to the drawn
p-well of 15 um2 (5 fF a pixel).

## Runs

`one.sp`, `one2.sp`, `t4.sp` and `cj.sp` in `build/work/pixel_dev/smoke`, plain ngspice at tt and 27 C.
