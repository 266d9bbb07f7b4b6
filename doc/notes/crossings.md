# Blocks at the crossings of the ranges

The corners of the specification's configuration pair slow process with low supply and cold, and fast
process with high supply and hot. Each block's shortest bench was also run once at the crossings that
the ranges allow, through benches/crossings.toml (`make crossings`). Every crossing uses the 1.62 V
logic supply except the last, which uses 1.98 V. The pixel and column_amp are their extracted layouts
(column_amp with the 34 um Miller capacitors), the other blocks their schematics.

| crossing | process | vdda | temp | res, cap |
|---|---|---|---|---|
| ss_cold_high | ss | 5.5 V | 0 C | high |
| ff_hot_low | ff | 4.5 V | 70 C | low |
| ss_hot_low | ss | 4.5 V | 70 C | high |
| ss_passive_low | ss | 4.5 V | 0 C | low |
| ff_passive_high | ff | 5.5 V | 70 C | high |

## Figures

| bench, figure | ss_cold_high | ff_hot_low | ss_hot_low | ss_passive_low | ff_passive_high |
|---|---|---|---|---|---|
| dac, dac_error_max_mv | 1.02 | 2.38 | 1.23 | 2.41 | 1.10 |
| dac, dac_min_step_mv | 100.1 | 99.56 | 100.1 | 99.56 | 100.1 |
| shifters, delay_max_ns | 2.99 | 3.12 | 3.68 | 3.19 | 2.71 |
| shifters, skew_max_ns | 1.50 | 1.69 | 1.99 | 1.64 | 1.49 |
| shifters, state_errors, sink_errors | 0, 0 | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| pixel_steps, error_max_mv | 2.15 | 2.13 | 1.80 | 1.80 | 2.52 |
| droop, droop_mv (at the crossing's temperature) | 4.01 | 5.65 | 4.51 | 4.53 | 4.48 |
| droop, c1_hold_mv | 0.54 | 1.31 | 0.94 | 0.69 | 1.07 |
| amp, gain_min_db | 95.3 | 92.4 | 95.7 | 105.7 | 91.8 |
| amp, pm_min_deg | 86.5 | 72.0 | 81.4 | 74.5 | 83.3 |
| amp, slew up and down (V/us) | 1.20, 1.33 | 1.06, 1.03 | 1.05, 1.07 | 1.36, 1.40 | 0.90, 0.91 |
| loop, pm_min_deg | 78.9 | 63.1 | 73.5 | 66.0 | 75.4 |
| loop, preset_pm_min_deg | 92.4 | 83.2 | 89.6 | 85.7 | 91.2 |
| settle, error_mv | | 0.18 | | | 0.53 |

Every figure that a row of the specification judges is met at every crossing. Two cases needed work:

- The shifters bench read sink_errors = 3 at ss_hot_low. The row slice biases the sink gates from its
  own 0.4 uA diode, 57 mV below the amplifier's 0.5 uA vsink at that crossing, and the measurement
  still compared them with vsink within 50 mV. The bench now saves the row bias and judges the sink
  gates against it, and reads 0 there.
- The column loop read 55.2 degrees at ff_hot_low with 30 um Miller capacitors, which led to the 34 um
  capacitors (doc/notes/amp-loop-margin-fast.md).

The amplifier slews at 0.90 V/us at ff_passive_high, where the plan asks 1 V/us at slow. The preset
needs about 0.6 V/us to move the write line 2.3 V in its 4 us, and the readback at that crossing is
0.53 mV against 10 mV, so it is left as it is. The settle bench was run at two crossings only.

## Run

`signoff sim benches/crossings.toml dac shifters pixel_steps droop -j 4` (shifters again at ss_hot_low
after the measurement change), `signoff sim benches/crossings.toml amp loop -j 3` after the Miller
change, and `signoff sim benches/crossings.toml settle --corner ff_passive_high,ff_hot_low -j 2`.
