# CI time: the channel decks took four times the steps they needed

## Seen

CI took 40 to 55 minutes on 8 cores, about 270 CPU minutes, against the 30-minute aim, and would not
have landed within 120 minutes on a 2-core machine. At commit 7d4829f the codes deck alone took
12 min 19 s at tt (`signoff sim signoff/iseline.toml codes --corner tt`, 100,190 time points over its
782 us), and CI ran it seven times: the codes bench and the electrode_hold bench at each corner and the
model bench at tt. The 30 mismatch samples at slow and the model fault's rerun of the model bench made
most of the rest.

## Cause

- The decks capped the step at 10 ns. The loops settle over microseconds and the phases switch a few
  dozen times a line, so the cap, not the circuit, set most of the steps.
- The sequencer's XSPICE bridges make ngspice cut trtol from 7 to 1 for the whole circuit, which
  tightens the truncation-error control of every analog node as well.
- The electrode_hold bench ran the whole codes deck again at each corner only to add the C1 hold of
  the droop deck, which takes 7 s.

The extraction was not the cost: the same three-frame deck took 114 s with the extracted column_amp
and 108 s with its schematic. Generating pclk inside the co-simulation instead of from a d_osc gave
the same number of steps and the same time, so the clock edges do not set the steps either.

## Fix

- The channel decks (codes, mismatch, powerup, model_dac) cap the step at 40 ns, and the sequencer's
  outputs leave d_cosim 50 ns after their pclk edge, so that the delay still exceeds the largest step
  (see the Makefile). The settle deck keeps its 5 ns step, because a 40 ns cap moved its readback
  figure by 0.17 mV.
- Every deck with the sequencer sets `xtrtol=2`. KLU was tried as well and saved about 15 % on the
  three-frame deck, but once the supply probes of the power partition were in the channel it stopped
  the mismatch deck at 1 us with "timestep too small" on the column's vss rail, which Sparse solves;
  the decks keep Sparse.
- The codes bench is one command (meas/codes_hold.py) that runs the codes deck at the corner and the
  droop deck at 70 C, and prints the codes figures together with error_with_hold_mv, so the
  electrode_hold bench is gone and its row reads codes.error_with_hold_mv.

## Runs

Each figure at tt before (7d4829f) and after (the Sparse solver, commit 0c579f7, with the power
partition merged), `signoff sim signoff/iseline.toml BENCH --corner tt`, extracted column_amp and pixel:

| bench | figure | before | after |
|---|---|---|---|
| codes | error_max_mv | 7.36 | 7.35 |
| codes | every frame's electrode | | within 0.05 mV of before |
| codes | error_with_hold_mv | 8.28 (electrode_hold) | 8.28 |
| settle | error_mv | 0.2269 | 0.2258 (run at fbbaa7e, the same decks) |
| mismatch (nominal) | error_low, middle, high mV | -5.097, -5.33, 0.63 | -5.108, -5.31, 0.64 |
| powerup | first_code_error_mv | 4.368 | 4.395 |
| codes deck | time points | 100,190 | 36,749 |
| codes deck | ngspice analysis time | about 12 min | 6 min 46 s |

The mismatch deck at slow, one nominal run, took 1 min 49 s after the change.

Three-frame trials of the codes deck at tt, for the choice of each setting (electrode of each frame
against the 10 ns, trtol 1 run): a 40 ns cap moved it by at most 0.011 mV and halved the steps; 100
and 200 ns caps saved another fifth and a third but shift the phases by up to 0.2 us after their
pclk edges; trtol 7 moved it by up to 0.22 mV, trtol 3 by 0.06 mV and trtol 2 by 0.03 mV.

The array's sink-bias generator and transfer drivers, merged after these runs, move figures by design,
not by the solver; at tt the codes bench's error_max_mv went from 7.35 to 7.31,
settle's error_mv from 0.2258 to 0.383 and powerup's first_code_error_mv from 4.395 to 4.282
(`signoff sim signoff/iseline.toml codes settle powerup --corner tt -j3` at 734cf66).

## The whole run

`time bash .ci/run` with an empty HOME on a clean clone, 8 cores:

| commit | real | user | sys | user plus sys | verdicts |
|---|---|---|---|---|---|
| 56a7270 (before the solver changes; README of that run) | 40 min | not recorded | not recorded | not recorded; about 270 min by its decks' own times (section Seen) | PASS, PASS, PASS |
| 28e9c3f | 28 min 13 s | 138 min 43 s | 1 min 30 s | 140 min 13 s | iseline FAIL: the planted fault row_phases_ungated did not apply (note on that fault), so its three powerup reruns were not made |
| 9cba0ae | 29 min 47 s | 153 min 22 s | 1 min 34 s | 154 min 56 s | column_amp PASS, iseline OPEN (powerup_peak_vddp pending), pixel PASS |
| 585bba0 (9cba0ae with documents only) | 27 min 20 s | 147 min 54 s | 1 min 27 s | 149 min 21 s | the same, every row's figure in values.csv identical to 9cba0ae's |
| 0bfdbe0 (the column's ground share as one parameter, the shifters measurement's helper) | 22 min 48 s | 120 min 44 s | 1 min 18 s | 122 min 2 s | the same, values.csv of every configuration identical to 585bba0's |
| 6ce1da5 (the strip's blocks drawn, the DAC's and the selector's configurations added) | 27 min 36 s | 142 min 54 s | 1 min 35 s | 144 min 29 s | column_amp, pixel and segment_selector PASS, iseline OPEN (powerup_peak_vddp pending), c2c_dac OPEN (dac_bit_weights pending) |
| 290280b (6ce1da5 with the measurements' worst-value helper shared and the DAC's weight decks on one stimulus file) | 28 min 29 s | 144 min 7 s | 1 min 34 s | 145 min 41 s | the same, every row's figure the same as 6ce1da5's |
| bc436f9 (the field-sequential mode: the colour bench at three corners, the gamma_mux bench, the longer logic bench and its fault, the multiplexer's share in every channel deck) | 26 min 51 s | 150 min 12 s | 1 min 35 s | 151 min 47 s | the same verdicts, 37 rows in the channel's configuration |
| 10184a3 (bc436f9 with the multiplexer's interlock copies and the fault mux_interlock_removed in one deck) | 29 min 18 s | 176 min 18 s | 1 min 45 s | 178 min 3 s | the same verdicts, 38 rows in the channel's configuration |
| 244a7b4 (the multiplexer's set changes and dc cases in two decks, so the fault reruns the dc deck alone) | 30 min 40 s | 176 min 34 s | 1 min 45 s | 178 min 19 s | the same, every row's figure the same as 10184a3's |

The runs of 9cba0ae, 585bba0 and 0bfdbe0 did the same work and differ in CPU time by up to a fifth; the
machine's load beside them was not recorded, so that spread has no measured cause here. The run of 9cba0ae is within the 180 minutes of user plus sys that keep a 2-core machine inside CI's
120 minutes, and at the 30-minute aim on 8 cores. No run was made on 2 cores. In that run the codes
deck took 7.8 to 8.9 minutes a corner (its wall time beside the other decks), the array_transfer deck
2.9 to 3.5 minutes, and the faults check 523 s.

In the run of 6ce1da5 the checks of the two new configurations, as signoff timed them, took 4 s (DAC)
and 2 s (selector) for their spec checks, and seconds each for DRC, LVS and extraction. The codes deck
took 7 min 55 s at tt with the extracted DAC and selector, and the channel's faults check 432 s (523 s in
the run of 9cba0ae).

In the run of bc436f9 the colour deck took 4 min 3 s to 4 min 17 s a corner and the codes deck 6 min
55 s at tt (from its files' times, beside the other decks), and the channel's faults check 451 s. The
whole multiplexer in every channel deck would have cost about a third more of each deck's time (note
on the reference share's bench time), so the channel decks carry its share as switches instead.

The runs of 10184a3 and 244a7b4 took about 26 minutes of user time more than bc436f9's, although the
work that they added is about 10 minutes (the interlock copies in the transient and three reruns of
it in the fault) and 244a7b4 took most of it back. The settle deck alone at tt took 5 min 14 s of user
time at 06:40 UTC and 4 min 33 s at 08:47 UTC on the same files, so a run's user time here moves with
the machine's state by a sixth or more. The whole run stands at 178.3 minutes against the 180 allowed,
with no margin for that spread; the mismatch samples, the model bench with its fault's rerun, and the
channel decks at three corners carry most of it.
