# Slew boost conducting at rest at the slow corner

## Symptom

The first amp bench at the slow corner (ss, 4.5 V, 0 C) gave a loop phase margin of 22 degrees at the lowest code and 29 degrees at the middle code, with the unity-gain frequency at 657 kHz and 463 kHz, against 132 kHz and 221 kHz at typical.

## Cause

Each slew-boost pair had its devices in a 1:4 ratio, so the narrow device carried a fifth of the boost tail at balance. The threshold device on its drain is meant to take that share and keep the boost mirror off. At the slow corner the threshold device's current (about 0.108 uA) fell below the narrow device's share (about 0.114 uA), so the boost diode node rose to 0.74 V and the boost mirrors carried 0.12 uA at rest. The boost then added its small-signal gm to the input pairs and raised the crossing frequency about five times. An operating point at the lowest code with the boost tails switched off gave a crossing near 110 kHz and a normal phase.

## Fix

The wide boost devices were made 8 um (ratio 1:8), so the narrow device carries about a ninth of the tail at balance and the threshold device holds it at every corner with margin. The boost then turns on only after about 60 mV of input difference. The down-boost PMOS output was widened to 12 um at the same time, because the down slew had read 0.97 V/us at typical.

## Runs

`signoff sim signoff/iseline.toml amp --corner slow --out build/work/amp/slow` before and after the change, and the same at tt and fast. After it, the least phase margin of the three codes is 78.0 degrees (tt), 80.6 degrees (slow) and 74.6 degrees (fast), and both slews are above 1.17 V/us at every corner.
