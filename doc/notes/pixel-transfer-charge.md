# Pixel: electrode error that grows towards the lowest level

## Seen

The codes bench at tt read an electrode error of +3.4 mV at the highest level and -9.4 mV at the
lowest, while vdac was within 2.1 mV of every target. The pixel_steps bench, which programs three
pixels to 0.95, 1.9 and 2.85 V on the follower's source and then runs one transfer with the row
lines driven by 20 ns edges through 2.1 kohm into 1 pF, gave these steps (tt):

| level | write step on C1 | transfer step on C2 | pixel error |
|---|---|---|---|
| 0.95 V | -2.15 mV | -5.80 mV | -7.85 mV |
| 1.9 V | -1.28 mV | -3.65 mV | -4.91 mV |
| 2.85 V | +0.90 mV | -0.47 mV | +0.35 mV |

At fast the transfer step at the lowest level was -7.6 mV.

## Cause

Below about 1 V the pmos half of the transfer TG has too little source-gate voltage to invert, so
when xf falls the nmos channel charge alone is left, and about three quarters of it lands on the
electrode side. The write TG does the same on C1, but C1 is programmed a follower's drop higher, so
both halves conduct at every level and its step stays within 2.3 mV.

## Fix

The transfer TG has a dummy of each kind on the electrode side, with both strips on the electrode: an
nmos on xf_b and a pmos on xf, so that each turns on as its half turns off and takes up a charge that
tracks the level. A dummy of the smallest size (0.42/0.5) over-compensated the 0.42 um switch (+1.9 mV
at the lowest level), so the switch is 0.56 um wide. C1 and C2 grew to the 6.6 x 18 um that the drawn
tile leaves (245 fF each). The write TG is left as it was.

| run | lowest level | middle | highest |
|---|---|---|---|
| pixel_steps, transfer step, tt, schematic with dummies | -0.04 mV | +0.41 mV | +0.20 mV |
| pixel_steps, pixel error, tt, extracted | -2.05 mV | -1.09 mV | +0.55 mV |
| pixel_steps, pixel error, slow, extracted | -1.63 mV | -0.25 mV | +0.90 mV |
| pixel_steps, pixel error, fast, extracted | -2.84 mV | -1.76 mV | +0.18 mV |

The codes bench, worst electrode error of the sixteen levels:

| pixel | slow | tt | fast |
|---|---|---|---|
| before (10 x 10 um MIMs, schematic) | | 9.37 mV | |
| dummies (10 x 10 um MIMs, schematic) | 5.75 mV | 4.26 mV | 3.37 mV |
| drawn, extracted | 4.48 mV | 3.61 mV | 3.67 mV |

## Run

`signoff sim signoff/iseline.toml pixel_steps --corner slow,tt,fast` and
`signoff sim signoff/iseline.toml codes --corner tt -j 1` (slow and fast with `--corner slow,fast`),
the first row of the codes table on the commit before this change. The extracted rows are runs with the
pixel's layout key in place; the codes runs at slow and fast were made before C2's bottom plate was
widened over the nmos switches, which moved the tt figure by 0.08 mV.
