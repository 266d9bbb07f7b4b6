# Column amplifier: mismatch at the lowest code

## Seen

The mismatch bench at slow put the lowest code's 3-sigma edge at -29.3 mV over CI's 30 samples (mean -8.5 mV, sigma 6.9 mV), against the specification's 30 mV, and a second draw of 100 samples read a sigma of 8.0 mV and an edge at -33.1 mV. The middle and highest codes had a sigma near 4.3 mV.

## Cause

The kit gives the g5v0d10v5 devices a threshold mismatch alone, 8.2 mV um (NMOS) and 12 mV um (PMOS) over the square root of the gate area. Each device's share of the amplifier's offset was found by a sensitivity run: in the operating point of the amp bench's closed sense loop at slow, the threshold of one device at a time was raised by 1 mV through its delvto instance parameter (ngspice's alter), and the move of the sense line was multiplied by that device's threshold sigma. The root sum of the shares gives the sigma below, in mV at the sense input.

| devices | lowest, before | middle, before | highest, before | lowest, now | middle, now | highest, now |
|---|---|---|---|---|---|---|
| PMOS input pair | 2.04 | 1.06 | 0.94 | 2.18 | 1.35 | 1.24 |
| NMOS input pair | 1.11 | 2.03 | 2.13 | 0.83 | 1.67 | 1.78 |
| folding sources | 5.94 | 3.07 | 3.11 | 0.84 | 0.52 | 0.53 |
| summing mirror | 6.59 | 3.17 | 3.10 | 1.05 | 0.58 | 0.57 |
| cascodes | 2.81 | 0.67 | 0.56 | 0.15 | 0.05 | 0.04 |
| total | 9.59 | 5.01 | 5.00 | 2.70 | 2.28 | 2.30 |

At 0.95 V the NMOS pair is nearly off, and the PMOS pair (2/16, 1.9 uS at 0.5 uA, deep in strong inversion) carried the whole input. The folding sources (6/10 at 1.43 uA, 7.4 uS) and the summing mirror (3/10 at 1.87 uA, 9.3 uS) reached the input through a gm ratio of 2.7 and 3.1. The summing mirror sat at the edge of saturation (0.29 V across it against a saturation voltage of 0.28 V), so the cascodes' thresholds moved its current too. The slew boost, which the linear run does not show, switched on at rest in some samples and added its own offset (see the note on the slew boost under mismatch).

## Fix

- The PMOS mirrors from ibp run at about 0.6 V of overdrive (a 2/20 reference), and each folding source is two parallel stacks of two 3/20 devices. Their gm is 5.1 uS per side at four times the old area.
- The summing mirror is two parallel stacks of two 2.25/20 a side at 0.45 V of overdrive, with the cascode bias raised so that 0.53 V lies across it at slow.
- The PMOS pair is 2/8.5 in two halves a side (W/L near 0.5, 4.2 uS), at the gate area that the DAC's trim assumes. The NMOS pair keeps its area in two 1/7.5 halves.
- The cascodes are 4/2.

The amplifier's quiescent current is unchanged (11.7 uA at tt) and the channel power is 74.4 uW.

## Run

The sensitivity run is a plain ngspice deck at slow on the schematic (build/work/sens). The other figures are `signoff sim` runs, with the commands given.

| run | lowest | middle | highest |
|---|---|---|---|
| amplifier offset sigma, before, `signoff sim signoff/iseline.toml amp --corner slow --samples 30 -j 2` | 8.38 | 5.43 | 5.65 |
| amplifier offset sigma, now (extracted column_amp), same command with `--out build/ampmm` | 2.74 | 2.52 | 2.55 |
| mismatch bench, 3-sigma edges, 100 samples at slow, seed 2, extracted column_amp and pixel, `signoff sim signoff/iseline.toml mismatch --corner slow --samples 100 --seed 2 -j 6 --out build/mm100` | -12.35 to +4.64 | -8.95 to +5.12 | -6.28 to +8.00 |
| the same run, sigma of the electrode error | 2.83 | 2.34 | 2.38 |
| mismatch bench, 3-sigma edges, 100 samples at slow, seed 13, with the selector, the DAC, column_amp and the pixel extracted from the strip's layouts, `signoff sim signoff/iseline.toml mismatch --corner slow --samples 100 --seed 13 -j 6 --out build/mm100s13` (29 min on 8 cores) | -11.25 to +4.23 | -3.96 to +9.28 | -2.89 to +10.44 |
| the same run, sigma of the electrode error | 2.58 | 2.21 | 2.22 |

The offsets of the amp bench are sense less vdac in the closed sense loop's operating point, read from
amp_op.txt of each of the 30 sample folders. In that run, sample 3's slew transient (`tran 5n 35u`) did
not finish within signoff's 30 minutes, and signoff reported 2 of the 30 runs failed; its operating points
had been written and are counted. The same sample's deck, cut down to its transient and rerun by hand with signoff's
.spiceinit, ran 7 us in 26 s with a 1 ns print step, and that waveform shows no oscillation (the output
still to within 0.1 uV before the step); with the 5 ns step it had not reached 1 us after 60 s, so the stall
was read as the simulator's step control, not the circuit. Without signoff's .spiceinit (ngbehavior hsa)
the operating points differ (sense 0.951 V against 0.945 V at the lowest code), and the 5 ns transient ran in seconds. CI runs
the amp bench at the corners only, where it finishes in seconds. The 30 seeds of CI's mismatch bench are in
the results of the CI run that the README names.
