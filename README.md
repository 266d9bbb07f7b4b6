# iseline-column

iseline-column is one column-driver channel of an analog grey-scale LCoS microdisplay backplane in
SKY130. A 4-bit code per line sets the voltage of one pixel electrode, which is held for a whole
frame, and every electrode of the array is refreshed together at one global transfer. The column
amplifier closes its loop through the selected pixel's own source follower, so the frame buffer C1
is written with the follower's offset and nonlinearity already in it. The same follower, at the same
current, then copies C1 onto the electrode C2 at transfer, and its error cancels without trim.

Analog blocks use g5v0d10v5 MOS at 4.5 to 5.5 V and cap_mim_m3_1 capacitors. The sequencer is
SystemVerilog for sky130_fd_sc_hd at 1.62 to 1.98 V. The pixel (at a 20 um pitch) and the channel
strip's analog blocks, the segment selector, the C-2C DAC and the column amplifier, each a strip at most
40 um wide for an array that places one channel every two pixel pitches, are drawn in Magic from the
kit's device generators, and every row that simulates them runs on their extracted netlists.

Besides the specification's monochrome mode, the channel runs a three-colour field-sequential mode
(mode high), in which each colour has its own set of five references. One gamma set multiplexer an
array (cells/gamma_mux.spice) puts the set of the colour being written onto the reference bus, and
the sequencer lights each sub-frame under the colour that it was written with.

```
 code[3:0] hsync vsync pclk rst_n mode colour[1:0]  enable (5 V)
     |                                                   |
 +---v---------------+  1.8 V phases   +-----------------v--+
 | sequencer (sv)    |---------------->| bias_level_shift   |<-- ibias
 +-------------------+  pol -> vcom    | shifters, mirrors, |
                                       | row-driver slice   |
                                       +--+--------+-----+--+
  red, green, blue sets           5 V phases |  bias  | row phases, sink bias
  -> gamma_mux -> vref0..vref4               v        v     |
     |                                                      |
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

Every figure below is from one run: `bash .ci/run` on a clean clone of commit 244a7b4, started
2026-12-24 07:57 UTC, with an empty HOME, on 8 cores (signoff 1.6c, ngspice 45, Icarus Verilog 13.0,
OpenROAD 26Q2), exit 0. `time bash .ci/run` gave real 30 min 40 s, user 176 min 34 s and sys 1 min 45 s:
178.3 minutes of user plus sys, just within the 180 that keep a 2-core machine inside CI's 120 minutes.
The run of bc436f9, which lacked only the multiplexer's interlock row and fault, took 151.8 minutes,
and the same work has varied by up to a sixth between runs here (note on CI time; no 2-core run was
made). The commits after 244a7b4 change only documents. Its verdicts:
SIGNOFF PASS for signoff/column_amp.toml, signoff/pixel.toml and signoff/segment_selector.toml, and
SIGNOFF OPEN, which is not signed off, for signoff/iseline.toml (37 of its 38 rows met) and
signoff/c2c_dac.toml (dac_bit_weights met at tt only). Each open row, powerup_peak_vddp and
dac_bit_weights, is a row of the project's own and stands in signoff/pending with its best figure after
three recorded attempts (below). Every row of the specification is met at every corner that it names,
in the monochrome mode, and every row of the field-sequential mode is met.
The datasheet, [doc/datasheet.md](doc/datasheet.md), was made from that run by `make datasheet` and gives
every row at every corner, the supply currents, the model's fitted parameters and the plots.

| row | limit | netlist | slow (4.5 V, 0 C) | tt (5.0 V, 27 C) | fast (5.5 V, 70 C) |
|---|---|---|---|---|---|
| function_typical: sixteen codes, worst electrode error | at most 20 mV | extracted | | 5.01 mV | |
| electrode_error: every code after transfer | at most 20 mV | extracted | 5.85 mV | 5.01 mV | 7.84 mV |
| function_corners: smallest step between levels | at least 0 | extracted | 100.2 mV | 99.61 mV | 98.9 mV |
| electrode_error_mismatch_low: 3-sigma edges, 30 samples | within 30 mV | extracted | -11.87 to +5.25 mV | | |
| electrode_error_mismatch_middle | within 30 mV | extracted | -4.60 to +10.19 mV | | |
| electrode_error_mismatch_high | within 30 mV | extracted | -3.52 to +11.32 mV | | |
| readback_settling: sense line 5 us into program | at most 10 mV | extracted | 1.496 mV | 0.3493 mV | 0.2031 mV |
| loop_phase_margin: least of three codes | at least 55 deg | extracted | 82.79 deg | 77.56 deg | 70.58 deg |
| droop: C2 over 5.6 ms at 70 C | at most 20 mV | extracted | 4.48 mV | 4.99 mV | 5.57 mV |
| channel_power: by the array's partition, pixels excluded | at most 100 uW | extracted | | 65.67 uW | |
| model_agreement: model against transistors, worst of 17 frames | at most 5 mV | model | | 1.787 mV | |
| logic_bench: failures in 29405 checks, both modes | 0 | logic | | 0 | |
| logic_reset: outputs unknown after reset | 0 | logic | | 0 | |
| flow_violations: routing DRC, antenna, unrouted, slew, cap, fanout | 0 | flow | | 0 | |
| flow_slack: worst setup and hold at both corners, 5 % derate | at least 0 | flow | | 0.1457 ns | |
| electrode_error_stretch (a stretch goal) | at most 10 mV | extracted | 5.85 mV | 5.01 mV | 7.84 mV |
| follower_current_stretch (a stretch goal) | at most 0.5 uA | extracted | 0.438 uA | 0.447 uA | 0.453 uA |
| column_write_cap, column_sense_cap (project rows) | within 5 % | extracted | | 1.024, 0.996 | |
| column_row_cap, column_global_cap (project rows) | within 5 % | extracted | | 1.015, 0.981 | |
| preset_loop_phase_margin (project row) | at least 55 deg | extracted | 92.14 deg | 88.77 deg | 83.92 deg |
| electrode_error_with_hold (project row) | at most 20 mV | extracted | 6.79 mV | 5.94 mV | 9.16 mV |
| powerup_phase_overlap, powerup_phases_off (project rows) | 0 ns | extracted | 0, 0 ns | 0, 0 ns | 0, 0 ns |
| powerup_peak_vdda, vddl (project rows) | 100, 1 uA | extracted | 19.7, 0.12 uA | 39.8, 0.15 uA | 74.2, 0.20 uA |
| powerup_peak_vddp (project row): **not met, pending** | at most 350 uA | extracted | 389 uA | 445 uA | 481.2 uA |
| powerup_first_code (project row) | at most 20 mV | extracted | 4.23 mV | 3.71 mV | 4.16 mV |
| flow_power_committed: flow's power against the committed figure (project row) | at most 5 % | flow | | 0 % | |
| array_electrode_error: after a full-swing flat-field transfer each way (project row) | at most 20 mV | extracted | 4.71 mV | 5.74 mV | 6.47 mV |
| array_vddp_headroom: lowest vddp on the column above C1's highest level (project row) | at least 0.5 V | extracted | 0.558 V | 1.209 V | 1.893 V |
| array_nsink_settling: nsink from its program value 3 us after sinks on (project row) | at most 4 mV | extracted | 1.708 mV | 1.910 mV | 2.153 mV |
| colour_first_line_error: first line after each of nine set changes, field-sequential (project row) | at most 20 mV | extracted | 4.39 mV | 4.76 mV | 7.73 mV |
| colour_dc_drive: liquid crystal's dc drive, any colour and code, six sub-frames (project row) | at most 5 mV | model | | 2.369 mV | |
| gamma_mux_on_resistance: worst of 15 switches, 0.9 to 2.9 V (project row) | at most 50 ohm | schematic | 33.92 ohm | 23.61 ohm | 22.93 ohm |
| gamma_mux_overlap: two sets conducting together (project row) | 0 ns | schematic | 0 ns | 0 ns | 0 ns |
| gamma_mux_settling: 640 pF line 1 us after a set change (project row) | at most 1 mV | schematic | 0.0001 mV | 0.0002 mV | 0.0001 mV |
| gamma_mux_enable_low_leak: any set's source with enable low (project row) | at most 0.01 uA | schematic | 6.3 pA | 8.5 pA | 24 pA |
| gamma_mux_interlock: any set's source with two or three selects high (project row) | at most 0.01 uA | schematic | 6.3 pA | 8.5 pA | 24 pA |
| amp_loop_phase_margin (column amplifier's row) | at least 55 deg | layout | 85.17 deg | 80.02 deg | 72.82 deg |
| amp_strip_width: drawn width of the amplifier (its row) | at most 40 um | layout | | 39.66 um | |
| dac_bit_weights (DAC's row): **met at tt only, pending** | at most 0.2 % | layout | 0.667 % | 0.065 % | 0.800 % |
| dac_strip_width (DAC's row) | at most 40 um | layout | | 37.2 um | |
| selector_settling: vlo and vhi 1 us after a select change (selector's row) | at most 1 mV | layout | 0.0002 mV | 0.0002 mV | 0.0002 mV |
| selector_strip_width (selector's row) | at most 40 um | layout | | 26.0 um | |
| pixel_switch_error: write and transfer steps (pixel's row) | at most 5 mV | layout | 1.63 mV | 2.049 mV | 2.834 mV |
| tile_open_area: light-shield openings in the 2 x 2 tile (pixel's row) | at most 0 um2 | layout | | 0 um2 | |
| pixel_stray_nets: drawn nets without a pin (pixel's row) | at most 0 | layout | | 0 | |

Netlists: "extracted" is the channel with the segment selector, the C-2C DAC, column_amp and the pixel
as `signoff extract` reads them from their drawn layouts and the bias and level-shift block as a
schematic; "layout" is the block alone, extracted, in its own configuration, or for tile_open_area and
pixel_stray_nets its drawn GDS and netlist; "schematic" is gamma_mux's SPICE subcircuit, which is not
drawn; "model" is the channel model in Icarus, with its parameters
fitted in the same run; "logic" is the sequencer's RTL in Icarus; "flow" is the sequencer through the
kit's stock OpenROAD flow (sky130hd), timed at ss_100C_1v60 and ff_n40C_1v95.

**The row that is not met.** powerup_peak_vddp, the largest 1 us average of the vddp current through
both supply orders, was bounded at 350 uA when the sink-bias generator could not drive the array's
nsink and the column's followers were still near off at transfer. With the generator that the array
needs, the window holds the column's 240 followers at their program current (about 105 uA), the
electrodes' first charge (about 111 pC) and the generator's boost of 96 uA, which one channel's bench
counts whole. Boosts of 96, 48 and 24 uA, and none, were each run at the corners
(doc/notes/powerup-peak-transfer.md): none meets this row and array_nsink_settling together, and with no
boost the fast corner still reads 336.5 uA. The bound is not raised; the row stays in signoff/pending
with 481.2 uA at fast until the whole specification is built.

**The DAC's row that is not met.** dac_bit_weights, a row of the project's own in the DAC's
configuration, holds each bit's weight within 0.2 % of 1/8, 1/4 and 1/2 with the amplifier's mean
input load (60 fF) on vdac. The ladder of equal 22 um units is trimmed at tt with 114 units of 2 um
beside its bit plates, because about 5 % of the charge at vdac goes to the amplifier's input, the wells
and the wires. Those do not scale with the MIM units, which move by about 12 % to the cap-high and
cap-low corners, so the trim that meets the row at tt leaves the gain 0.6 to 0.8 % off at slow and
fast. Trims with 4 um units and centred between slow and fast did no better
(doc/notes/dac-layout-trim.md); the row stays in signoff/pending with its figure at fast.

**The field-sequential mode.** The sequencer takes a mode input, a colour input that the host sets
with each VSYNC, and a light delay in lines, and drives a one-hot set select into gamma_mux and one
light-source enable a colour. The set changes only at the deferred transfer start, with every set off
for four counts, and a light shows the colour that its rows were written with, a sub-frame later
(doc/datasheet.md, section Field-sequential colour mode, gives the sets, pins and timing). In the same
run the colour bench wrote nine one-line sub-frames through the whole channel, R+ G- B+ R- G+ B- R+ G-
B+, each the first line after a set change and both ends of every set among them: the worst electrode
error was 4.01, 4.39 and 4.03 mV for red, green and blue at slow, 4.76, 4.34 and 3.95 mV at tt, and
7.73, 5.10 and 4.86 mV at fast. The model's six sub-frames of 240 rows gave a largest dc drive of
1.767, 2.211 and 2.369 mV for red, green and blue, and each sub-frame was lit under its own colour.
The codes bench keeps the red set, which is the specification's and reaches furthest: every green and
blue level lies between its ends, within 56 mV of one of its sixteen levels, on segments no wider
than its own. In the channel's decks the multiplexer is its share of the bus, 320 times its 50 ohm
bound, because its transistors made every channel deck a third slower
(doc/notes/reference-share-bench-time.md); its own bench runs it whole.

**Channel power** is the specification's row as the array's partition reads it (doc/notes/channel-power.md):
the strip's own power, a 320th of the shared blocks, and the column's share of the row drivers, with
vddp's current outside the pixels counted and the sequencer's share from the flow's report_power at
tt_025C_1v80 (196.4 uW for the whole sequencer with its colour logic). In the same run at tt: 65.67 uW,
of which the strip 61.98, the shared blocks 1.328, the row drivers 1.712 and the sequencer 0.6467 uW.
The same channel alone, every shared block and its row-driver slice counted whole, is 351.6 uW: the
strip 61.98, the shared blocks 81.57, the row slice 11.61 and the sequencer 196.4 uW.

**The array at transfer** (benches/array_transfer.sp, doc/notes/array-transfer.md): the channel with its
vddp and vss currents scaled by 320 through a common impedance of 0.8 ohm and 0.3 nH on each rail
(package and bus), beside the column's own rail RC; the load pixels holding the inverted field of a flat
image, so that every electrode swings 1.9 V at each transfer both ways; and the sink-bias generator
driving the rest of the array's nsink, 239 x 319 sinks along a 4.8 mm feed, as well as the column's. In
the same run nsink at xf off stood 1.544, 1.688 and 1.895 mV from its program value at slow, tt and fast,
where the earlier 4 uA generator stood 973.8 mV at tt. The transfer drivers are slowed for the
array's inrush: in the shifters bench (run outside CI at the three corners, note on the array transfer)
xf, the NMOS halves, rises 10 to 90 % within 0.37 to 0.45 us, inside the 0.5 us that the transfer's 15 us
allows its edge, but xf_b, the PMOS halves, is down only 1.3 to 1.6 us after the input, beyond it.

The model bench's own figures in the same run, all from the model at tt with its parameters fitted
there: a worst codes error of 4.17 mV against the transistors' 5.03 mV, and over the 240-row frame with
inversion, with the C1 hold and C2 droop of 70 C, a worst electrode error of 5.81 mV, a largest dc
drive of the liquid crystal (the mean of electrode minus VCOM over the two sub-frames, for one code) of
1.858 mV, and a largest error of the drive's magnitude of 4.88 mV.

Planted faults, each a patch under tests/faults/ that signoff applies to a copy of the project:
transfer_pmos_gate_xf (droop), row_phases_ungated (powerup_phases_off), write_pmos_on_read_line
(model_agreement), inversion_out_of_step (logic_bench), sink_boost_switch_phase
(array_nsink_settling), light_from_write_colour (logic_bench, the lights taken from the write colour
rather than the display colour) and mux_interlock_removed (gamma_mux_interlock, red and green opened
on their own selects) in the channel's configuration, and follower_well_tap_vss (LVS),
shield_cut_past_electrode (tile_open_area) and stray_line_beside_nsink (pixel_stray_nets) in the
pixel's. Each was caught in that run. One more patch, live_sink_replica_bias, is a listed miss in
tests/faults/misses.md: the live row's sink line serves program and transfer alike, so the follower
cancels the slip and no row catches it (doc/notes/model-planted-fault.md).

Figures that the codes bench prints without a limit of their own, in the same run, are in the
datasheet's supply table (vdda, vddl and vddp at every corner). signoff's own lines and values.csv
label the channel's figures "schematic" or "configured"; the netlists folder of the run
(build/signoff/iseline/netlists) holds the segment_selector, c2c_dac, column_amp and pixel netlists that
the runs used, each headed "extracted by Magic". Not run in CI, because no row of the channel uses them:
the pixel_steps, dac, dac_weights_amp, amp and shifters benches (pixel_steps runs in the pixel's configuration; the model bench runs amp.sp and its
own DAC and pixel decks).

Runs made outside CI, each recorded in its note under doc/notes/ with its command:

- a second mismatch draw of 100 samples at slow with seed 13 on the strip's drawn blocks, at commit
  290280b before the multiplexer's share joined the bus (amp-mismatch.md): 3-sigma edges -11.25 to +4.23 mV at the lowest code, -3.96 to +9.28 mV at the
  middle and -2.89 to +10.44 mV at the highest, sigma 2.58, 2.21 and 2.22 mV;
- the DAC's weights with the extracted amplifier as its load (dac-layout-trim.md), from which the DAC's
  weights bench takes its 60 fF;
- each block's shortest bench at five crossings of process, supply, temperature and passives
  (crossings.md, `make crossings`);
- the codes bench with the column's rail RC against ideal rails (column-rail-drop.md);
- power-up with vddp ahead of vdda before the row lines were gated on vddp (powerup-vddp-first.md);
- the codes bench under the sink-bias slip that no row catches (model-planted-fault.md);
- the powerup and array_transfer benches with three boost sizes (powerup-peak-transfer.md);
- each solver setting against the figures it could move (ci-time.md);
- the settle deck with the whole multiplexer, with its share as switches and on commit 290280b, for
  their time (reference-share-bench-time.md).

## Drawn blocks

| block | script | width x height | area | configuration |
|---|---|---|---|---|
| pixel | layout/pixel.tcl, with a 2 x 2 tile at the 20 um pitch | 20 x 20 um at pitch | 400 um2 at pitch; 432.64 um2 in signoff's figure, the 20.8 um square of the cell, whose n-well ring reaches 0.4 um into each neighbour's, where the two merge | signoff/pixel.toml |
| column_amp | layout/column_amp.tcl: the groups turned with their long gates along the strip in two lanes beside a channel of metal3 tracks, input pairs common-centroid with dummies, folding sources and summing mirror interdigitated, the replica in its deep n-well, the two Miller capacitors stacked at the foot | 39.66 x 611.66 um | 24258 um2 | signoff/column_amp.toml |
| c2c_dac | layout/c2c_dac.tcl: ten equal 22 um MIM units in one row with vss dummies at the ends, 114 trim units of 2 um below them, the plate drivers and resets at the foot | 37.2 x 376.1 um | 13991 um2 | signoff/c2c_dac.toml |
| segment_selector | layout/segment_selector.tcl: eight switches on a five-row grid, each vhi switch its vlo twin moved one column and one row, dummies in the two spare places | 26.0 x 35.3 um | 917.8 um2 | signoff/segment_selector.toml |

Widths and heights are the drawn benches' figures (meas/drawn_size.py on each block's GDS, every layer)
and areas signoff's, in the CI run named under Results. The three strip blocks together stand 1023 um
tall in a 40 um strip, against the plan's first estimate of 700 um for them (400, 260 and 40 um): the
amplifier is 612 um because its long-gate groups stand one above the other in two lanes, and the DAC
376 um because of its trim units (note on the drawn DAC's bit weights). The column amplifier was
544.7 x 111.3 um, 27 pitches, before it was redrawn as a strip.

The sequencer is not drawn by hand: the flow bench takes rtl/sequencer.sv through the kit's stock
OpenROAD flow (flow/config.mk), and its area and cell count are in the datasheet.

The pixel pitch is 20 um, set by the drawn tile: C1 and C2 are 6.6 x 18 um cap_mim_m3_1 (about 245 fF
each), C1's top plate is on vss towards the electrode, the follower sits in its own p-well in a deep
n-well, and metal5 carries the electrode over a light shield: in the 2 x 2 tile no opening passes
both metal4 and metal5 (tile_open_area, 0 um2, where 12.7 um2 stood open before the metal4 cut around
C2's via strip was kept inside the electrode; doc/notes/pixel-light-shield.md). The column's segment, rail and row-line R
and C follow the extracted tile. `make layout` writes the GDS into build/gds (none is committed), and
`make pictures` renders doc/layout/pixel.png, pixel_tile.png, column_amp.png, c2c_dac.png and
segment_selector.png from it.

## Use

The sixteen codes through the whole channel at typical, in 17 frames whose transfers swing the
electrode between the extremes both ways, with their table:

    make && signoff sim signoff/iseline.toml codes --corner tt

It takes 7 to 9 minutes on one core with the extracted blocks (the codes deck 6 min 55 s at tt in
the CI run above, beside the other decks), the C1 hold of the droop deck at 70 C included (error_with_hold_mv), and leaves the table of
frames, with each frame's electrode, VCOM and vdac at the end of sample and at write off, in
`build/signoff/iseline.sim.codes/spec/codes/tt/codes/codes.txt`.

The channel as one of the array's 320 at transfer, a flat field swinging every electrode both ways, with
nsink, vddp and the electrode error (2 min 38 s at tt in the CI run above):

    make && signoff sim signoff/iseline.toml array_transfer --corner tt

The channel model against the transistors, with the parameters fitted at the corner and a 240-row
frame with inversion on the model (most of its time is the codes deck):

    make && signoff sim signoff/iseline.toml model --corner tt

The field-sequential mode through the whole channel, nine one-line sub-frames with a set change before
each (4 min 3 s at tt in the CI run above, from its deck's files' times), and the gamma set multiplexer
alone at the three corners:

    make && signoff sim signoff/iseline.toml colour --corner tt
    make && signoff sim signoff/iseline.toml gamma_mux gamma_mux_dc -j 3

The drawn DAC alone: DRC, LVS, its bit weights at the three corners and its drawn width (each block's
configuration in signoff/ runs the same way):

    make && signoff run signoff/c2c_dac.toml

The sequencer's logic bench and reset test (Icarus), and its OpenROAD flow (about 2 minutes on 2
cores, into build/flow):

    make test-logic
    make flow

The tests, as CI runs them on a fresh machine (apt and pip installs, build, pytest, the logic bench,
then the whole sign-off):

    bash .ci/run

The datasheet and its plots from a finished run (RUN is its build/signoff folder, and COMMIT names the
run's commit where that folder lies in no clean clone):

    make datasheet RUN=../ci-clone/build/signoff

These need `signoff`, the project's sign-off tool, together with ngspice 45 with d_cosim, Icarus
Verilog, Magic (which draws the layouts and which signoff uses to extract them), KLayout, OpenROAD and
Yosys with OpenROAD-flow-scripts under `$FLOW_HOME`, and the sky130A PDK under `$PDK_ROOT`;
`make datasheet` also needs matplotlib. Only a run that ends in SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its
reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the five analog blocks of the channel and the array's gamma set multiplexer, one SPICE subcircuit a file |
| layout/ | Magic Tcl scripts of the drawn pixel, column amplifier, C-2C DAC and segment selector, their shared drawing procedures (draw.tcl), and the picture script |
| rtl/ | the sequencer and its d_cosim wrapper |
| model/ | the real-number SystemVerilog model of the channel |
| flow/ | the sequencer's OpenROAD flow configuration, its SDC and the scripts of the flow's last step |
| benches/ | ngspice decks, the column, the channel top level, the bench stimulus, the crossings configuration, and the model's Icarus benches |
| meas/ | measurements in Python, run after each deck, the command benches (model, logic, flow) and the datasheet generator |
| tests/ | pytest tests of the measurements, the logic bench (logic_tb.sv), the planted faults' patches and the listed misses (tests/faults/) |
| signoff/ | the locked limits, the channel's configuration, those of the pixel, the column amplifier, the C-2C DAC and the segment selector, and the pending list |
| doc/ | the datasheet (generated from doc/datasheet.md.in) and its plots (doc/datasheet/), the design review table, interfaces, design notes (doc/notes/) and layout pictures (doc/layout/) |
