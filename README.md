# iseline-column

iseline-column is one column-driver channel of an analog grey-scale LCoS microdisplay backplane in
SKY130. A 4-bit code per line sets the voltage of one pixel electrode, which is held for a whole
frame, and every electrode of the array is refreshed together at one global transfer. The column
amplifier closes its loop through the selected pixel's own source follower, so the frame buffer C1
is written with the follower's offset and nonlinearity already in it. The same follower, at the same
current, then copies C1 onto the electrode C2 at transfer, and its error cancels without trim.

Analog blocks use g5v0d10v5 MOS at 4.5 to 5.5 V and cap_mim_m3_1 capacitors. The sequencer is
SystemVerilog for sky130_fd_sc_hd at 1.62 to 1.98 V. The pixel (at a 20 um pitch) and the column
amplifier are drawn in Magic from the kit's device generators, and every row that simulates them runs
on their extracted netlists.

```
 code[3:0] hsync vsync pclk rst_n                    enable (5 V)
     |                                                   |
 +---v---------------+  1.8 V phases   +-----------------v--+
 | sequencer (sv)    |---------------->| bias_level_shift   |<-- ibias
 +-------------------+  pol -> vcom    | shifters, mirrors, |
                                       | row-driver slice   |
                                       +--+--------+-----+--+
  vref0..vref4                    5 V phases |  bias  | row phases, sink bias
     |                                       v        v     |
 +---v-------------+ vlo,vhi +---------+ vdac +------------+ write  |
 | segment_selector|-------->| c2c_dac |----->| column_amp |------+ |
 +-----------------+         +---------+      +-----^------+      | |
                                                    | sense       | |
                                  +-----------------+-------------v-v--+
                                  | column: 239 pixel loads, wire and   |
                                  | rail RC, one pixel at the far end   |
                                  +------------------------+------------+
                                             electrode --| C_LC |-- vcom
```

## Results

Every figure below is from one run: `bash .ci/run` on a clean clone of commit cbca5fc, 2026-12-23,
48 minutes on 8 cores (signoff 1.6c, ngspice 45), exit 0. Its verdicts: SIGNOFF PASS for
signoff/column_amp.toml and signoff/pixel.toml, and SIGNOFF OPEN for signoff/iseline.toml, where every
row with a figure is met and the five rows of parts not built yet (model_agreement, logic_bench,
logic_reset, flow_violations, flow_slack) stand in `signoff/pending`, which CI prints. The planted
faults were each caught: transfer_pmos_gate_xf (droop) and row_phases_ungated (powerup_phases_off) in
the channel's configuration, follower_well_tap_vss (LVS) in the pixel's.

| row | limit | netlist | slow (4.5 V, 0 C) | tt (5.0 V, 27 C) | fast (5.5 V, 70 C) |
|---|---|---|---|---|---|
| function_typical: sixteen codes, worst electrode error | at most 20 mV | extracted | | 7.36 mV | |
| electrode_error: every code after transfer | at most 20 mV | extracted | 5.18 mV | 7.36 mV | 9.36 mV |
| function_corners: smallest step between levels | at least 0 | extracted | 99.48 mV | 99.3 mV | 98.78 mV |
| electrode_error_mismatch_low: 3-sigma edges, 30 samples | within 30 mV | extracted | -10.45 to +1.96 mV | | |
| electrode_error_mismatch_middle | within 30 mV | extracted | -7.99 to +3.64 mV | | |
| electrode_error_mismatch_high | within 30 mV | extracted | -5.29 to +6.55 mV | | |
| readback_settling: sense line 5 us into program | at most 10 mV | extracted | 1.563 mV | 0.227 mV | 0.194 mV |
| loop_phase_margin: least of three codes | at least 55 deg | extracted | 77.38 deg | 71.54 deg | 63.92 deg |
| droop: C2 over 5.6 ms at 70 C | at most 20 mV | extracted | 4.51 mV | 5.02 mV | 5.60 mV |
| channel_power: pixels and row drivers excluded | at most 100 uW | extracted | | 74.68 uW | |
| electrode_error_stretch (a stretch goal) | at most 10 mV | extracted | 5.18 mV | 7.36 mV | 9.36 mV |
| follower_current_stretch (a stretch goal) | at most 0.5 uA | extracted | 0.407 uA | 0.416 uA | 0.435 uA |
| column_write_cap, column_sense_cap (project rows) | within 5 % | extracted | | 1.020, 0.991 | |
| column_row_cap, column_global_cap (project rows) | within 5 % | extracted | | 1.017, 1.011 | |
| preset_loop_phase_margin (project row) | at least 55 deg | extracted | 91.9 deg | 88.49 deg | 83.64 deg |
| electrode_error_with_hold (project row) | at most 20 mV | extracted | 6.12 mV | 8.28 mV | 10.70 mV |
| powerup_phase_overlap, powerup_phases_off (project rows) | 0 ns | extracted | 0, 0 ns | 0, 0 ns | 0, 0 ns |
| powerup_peak_vdda, vddp, vddl (project rows) | 100, 350, 1 uA | extracted | 20.4, 118.5, 0.12 uA | 39.2, 136.3, 0.15 uA | 72.3, 151.5, 0.20 uA |
| powerup_first_code (project row) | at most 20 mV | extracted | 3.34 mV | 4.37 mV | 4.89 mV |
| pixel_switch_error: write and transfer steps (pixel's row) | at most 5 mV | layout | 1.632 mV | 2.051 mV | 2.837 mV |
| amp_loop_phase_margin (column amplifier's row) | at least 55 deg | layout | 85.15 deg | 80.04 deg | 72.92 deg |

Netlists: "extracted" is the channel with column_amp and the pixel as `signoff extract` reads them from
their drawn layouts and the segment selector, the C-2C DAC and the bias and level-shift block as
schematics; "layout" is the block alone, extracted, in its own configuration.

Figures that the codes bench prints without a limit of their own, in the same run (slow, tt, fast): the
channel's vddp current averaged over the 22.4 us of a line, 6.25, 7.20 and 9.08 uA, and over the 22.4 us
of blanking with its transfer, 74.6, 71.6 and 70.7 uA (each the largest of the 17 frames); channel_uw
65.05, 74.68 and 85.89 uW; vdac at write off within 2.24, 3.35 and 4.71 mV of its level
(doc/notes/dac-ladder-trim.md says why it grew with the drawn amplifier). signoff's own lines and
values.csv label the channel's figures "schematic" or "configured"; the netlists folder of that run
(build/signoff/iseline/netlists) holds the column_amp and pixel netlists that the runs used, each headed
"extracted by Magic". Not run in CI, because no row of the channel uses them: the pixel_steps, dac, amp
and shifters benches (pixel_steps runs in the pixel's configuration).

Runs made outside CI, each recorded in its note under doc/notes/ with its command:

- a second mismatch draw of 100 samples at slow with seed 2 (amp-mismatch.md): 3-sigma edges -12.35 to
  +4.64 mV at the lowest code, -8.95 to +5.12 mV at the middle and -6.28 to +8.00 mV at the highest;
- each block's shortest bench at five crossings of process, supply, temperature and passives
  (crossings.md, `make crossings`);
- the codes bench with the column's rail RC against ideal rails (column-rail-drop.md);
- power-up with vddp ahead of vdda before the row lines were gated on vddp (powerup-vddp-first.md).

## Drawn blocks

| block | script | area | configuration |
|---|---|---|---|
| pixel | layout/pixel.tcl, with a 2 x 2 tile at the 20 um pitch | 400 um2 at pitch; 432.64 um2 in signoff's figure, the 20.8 um square of the cell, whose n-well ring reaches 0.4 um into each neighbour's, where the two merge | signoff/pixel.toml |
| column_amp | layout/column_amp.tcl, input pairs common-centroid with dummies, folding sources and summing mirror interdigitated | 60619 um2 (signoff's figure) | signoff/column_amp.toml |

The pixel pitch is 20 um, set by the drawn tile: C1 and C2 are 6.6 x 18 um cap_mim_m3_1 (about 245 fF
each), C1's top plate is on vss towards the electrode, the follower sits in its own p-well in a deep
n-well, and metal5 carries the electrode over a light shield. The column's segment, rail and row-line R
and C follow the extracted tile. `make layout` writes the GDS into build/gds (none is committed), and
`make pictures` renders doc/layout/pixel.png, pixel_tile.png and column_amp.png from it.

## Use

The sixteen codes through the whole channel at typical, in 17 frames whose transfers swing the
electrode between the extremes both ways, with their table:

    make && signoff sim signoff/iseline.toml codes --corner tt

It takes about 20 minutes on one core with the extracted column_amp (19 minutes in the CI run above)
and leaves the table of frames, with each frame's electrode, VCOM and vdac at the end of sample and at
write off, in `build/signoff/iseline.sim.codes/spec/codes/tt/codes.txt`.

The tests, as CI runs them on a fresh machine (apt and pip installs, build, pytest, the sequencer's
Icarus bench, then the whole sign-off):

    bash .ci/run

Both need `signoff`, the project's sign-off tool, together with ngspice 45 with d_cosim, Icarus
Verilog, Magic (which draws the layouts and which signoff uses to extract them) and the sky130A PDK
under `$PDK_ROOT`; `make pictures` also needs KLayout. Only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the five analog blocks, one SPICE subcircuit a file |
| layout/ | Magic Tcl scripts of the drawn pixel and column amplifier, and the picture script |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the column, the channel top level, the bench stimulus and the crossings configuration |
| meas/ | measurements in Python, run after each deck |
| tests/ | pytest tests of the measurements, the sequencer's Icarus bench, the planted faults' patches (tests/faults/) |
| signoff/ | the locked limits, the channel's configuration, the pixel's and the column amplifier's, and the pending list |
| doc/ | the design review table, interfaces, design notes (doc/notes/) and layout pictures (doc/layout/) |
