# Slew boost switched on at rest under mismatch

## Seen

The amp bench at slow with 30 mismatch samples put the loop's phase margin between 12.6 and 81.6 degrees. Nine of the 30 samples were under 55 degrees, most of them at the lowest code, with the unity-gain frequency up to 409 kHz against 109 kHz without mismatch. The same samples had the largest offsets.

## Cause

Each boost pair was one 1/2 device against one 8/2 device. The two widths fall in different bins of the kit's model, and at equal gate voltages the narrow device took 27 to 29 % of the tail current over the three corners, where the plan assumed a ninth. At slow and the lowest code its share (92 nA) was within 2 nA of what the threshold device could sink, so a few millivolts of pair mismatch started the boost mirror at rest. Its output current then added gm to the input stage and moved the crossing up. The operating point of sample 18 showed 36 nA flowing out of the down-boost mirror with no input step.

## Fix

Both pairs are now nine equal 1/2 units, one against eight, so the narrow side carries a ninth of the tail in every bin and corner. The PMOS mirrors from ibp now run at about 0.6 V of overdrive, so the boost tails are 0.5/20 devices. The boost output mirrors were widened (20 um up, 16 um down) to keep both slews above 1 V/us with margin under mismatch.

## Run

`signoff sim signoff/iseline.toml amp --corner slow --samples 30 -j 2` before and after the change. After it the least phase margin of the three codes lies between 77.5 and 82.1 degrees over the 30 samples. A pair of 1/2 and 8/2 devices against a pair of nine equal units, each with an ideal 0.25 uA tail, was compared in plain ngspice operating points at each corner (build/work/sens/share.sp).
