Design review
=============

The project's design review found the first ten faults below by calculation on the plan, before
any circuit existed, and a second reading of the plan and the specification added three cases
(11 to 13). The review of the first landing, on the schematic at every corner, added findings 14 to
20, and the review of the drawn core and of the plan for the array added findings 21 to 30. Each finding below gives its failing
case, its severity, the fix taken and the bench or run of this project that covers it. "Open"
names the part of the work that will bring the cover.

.. list-table::
   :header-rows: 1
   :widths: 4 32 8 28 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Cover
   * - 1
     - Top code at slow. A write line pre-discharged to vss makes the amplifier slew about 4 V,
       which takes 7 to 20 us at Miller-only slew rates against a 5 us readback.
     - blocking
     - The write line and C1 are preset through the replica follower in column_amp, to vdac plus
       the replica's drop less a margin, and only the sense line is pulled to vss. The amplifier
       has a slew boost.
     - settle bench at every corner (error_mv, write_slope_min_v_per_us).
   * - 2
     - The input pair's gate charge lands on the floating DAC output, and unbootstrapped input
       capacitance shrinks the interpolation step.
     - major
     - The DAC is reset to vlo and released while the replica loop holds the input near vdac.
       Units of about 1 pF with bottom plates on the driven side. The termination and the upper
       bit capacitors are sized with the amplifier's input and wire capacitance on vdac.
     - codes bench, vdac_sample_error_mv and vdac_writeoff_error_mv, at every corner; dac bench.
   * - 3
     - Mismatch row at slow: 18.5 mV systematic plus 3 sigma of 7 mV exceeds 30 mV, and a signed
       worst of three codes changes sign between samples.
     - major
     - Systematic error at slow held within 15 mV, sigma within 5 mV, and the row judged per code
       with a signed figure.
     - mismatch bench, 30 fixed seeds at slow, error_low_mv, error_middle_mv and error_high_mv.
   * - 4
     - At global transfer every sink of the array conducts (38 mA), and a rail drop moves a
       remote-biased sink and the follower's drop together.
     - major
     - Long-channel sink at an overdrive of at least 0.3 V, gate bias and C1 and C2 bottom plates
       on the pixel's local vss. The column netlist draws the loads' sink current through rail RC.
     - codes bench with the rail RC of the column at every corner. The same bench with ideal rails,
       run once at tt outside CI, moved every level by 1.0 to 1.5 mV (note on the column rails).
   * - 5
     - A load segment with mult equal to its pixel count loads the line as one pixel, because the
       kit's FET and MIM subcircuits use mult only for mismatch.
     - major
     - pixel_load scales widths, junction areas and capacitor areas. No m= on the project's own
       subcircuits.
     - column_cap bench: write, sense and row-line capacitance within 5 % of 239 (or 320) loads.
   * - 6
     - HSYNC in blanking starts phases inside the transfer; VSYNC mid-program and short lines
       overlap phases.
     - major
     - Active lines counted from VSYNC, HSYNC ignored until the transfer ends, VSYNC deferred to
       read off, a short line ends write, then read, before the next preset.
     - logic bench tests/logic_tb.sv (row logic_bench): the sequencer around the channel model with a
       row scanner, in CI.
   * - 7
     - DAC reset release and bit drive on one pclk edge let the plates connect while the reset
       still clamps.
     - major
     - At least two pclk counts between phases that must not overlap; both halves of every TG
       from one shifter.
     - Icarus bench (every gap checked). Each block's shortest bench was run once, outside CI, at
       five crossings of process, supply, temperature and passives, with 1.62 V logic at four of
       them (benches/crossings.toml, note on the crossings); the codes bench was not run there.
   * - 8
     - Power-up with 5 V before 1.8 V leaves the shifters at random, with the pre-discharge and
       the amplifier on together.
     - major
     - A 5 V enable holds every phase off, the amplifier output at high impedance and the mirrors
       off. The pre-discharge is interlocked with rd and fb_sen in the 5 V domain.
     - shifters bench (enable low), and the powerup bench at every corner: vdda before vddl, then
       vddp 13 us ahead of vdda with vddl after it, enable low, then reset and enable. Rows
       powerup_phase_overlap, powerup_phases_off, powerup_peak_vdda, powerup_peak_vddp,
       powerup_peak_vddl and powerup_first_code. Running vddp first showed the row lines, driven
       from vddp with their gating on vdda, all asserted: the last gate of every row line now sits
       on vddp and takes enable there (note on power-up with vddp first). The planted fault
       row_phases_ungated undoes that gating on a copy, and powerup_phases_off catches it.
   * - 9
     - ngspice's gmin across every junction reads as 2 to 4 pA on C2 over a 5.6 ms hold.
     - major
     - Hold benches at gmin 1e-15, repeated at 1e-16. No line other than the sense line below
       0.5 V while pixels hold.
     - droop bench at 70 C, droop_mv and c1_hold_mv at both gmin values.
   * - 10
     - The follower was budgeted at two operating points, which leaves a 0.35 MHz pole under a
       500 kHz crossing.
     - major
     - Follower in weak inversion (W/L about 20 at 0.5 uA), crossing at no more than 450 kHz.
     - loop bench, follower gm and Vgs printed at each code.
   * - 11
     - Code inversion one frame out of step with VCOM gives a negative image that every electrode
       row passes.
     - major
     - pol = 1 is VCOM = 2.9 V, and codes latched while pol = 0 are inverted, because they are
       shown after the next transfer toggles pol.
     - codes bench judges the electrode against the target for the original code and the VCOM
       measured after transfer; tests/test_codes.py holds the negative image as a case. The logic
       bench decodes every programmed row against VCOM after each transfer, and the planted fault
       inversion_out_of_step must fail it.
   * - 12
     - HSYNCs in vertical blanking are counted as active lines, so the last rows are never
       written.
     - major
     - The vbp input sets how many HSYNC rises after VSYNC are blanking. Line 1 is the next.
     - logic bench with 250 HSYNCs per sub-frame, every one of the 240 lines checked once when
       programmed and again after its transfer.
   * - 13
     - C1 leakage over the 5.4 ms before transfer is not in the electrode error.
     - major
     - c1_hold_mv is measured with the write and sense lines running other rows' codes.
     - droop bench, c1_hold_mv at 70 C, and the codes bench at every corner, which runs the droop
       deck at 70 C beside the codes deck: the worst codes error after transfer plus the hold of C1
       over 5.4 ms at 70 C with the column lines running the other rows' extreme codes. Row
       electrode_error_with_hold, at most 20 mV.
   * - 14
     - The sequencer raised sink with rd at program, so all 239 unselected sinks of the column
       drew about 97 uA from vddp for 12.5 us of each line, about 87 mW for 320 columns.
     - major
     - sink is asserted only for the transfer; rd opens the live row's sink.
     - Icarus bench (a check that sink stays low during a line); the codes bench prints the
       channel's vddp current per line and in blanking (vddp_line_ua, vddp_blank_ua) beside
       channel_uw.
   * - 15
     - Mismatch at the lowest code: a draw of 100 samples at slow put the 3-sigma edge at
       -33.1 mV. At 0.95 V only the PMOS pair works, and the folding sources and the summing
       mirror reached the input through a gm ratio near 3.
     - major
     - Each device's share found by a sensitivity run (threshold of one device raised 1 mV at a
       time in the closed sense loop at slow). The folding sources and the summing mirror run at
       high overdrive in stacked long devices, the PMOS pair is 2/8.5 in two halves a side, the
       cascodes 4/2 (note on the amplifier's mismatch).
     - mismatch bench, 30 fixed seeds at slow in CI; a second draw of 100 samples outside CI,
       recorded in the note.
   * - 16
     - Code-dependent electrode error, -10.2 mV at the lowest level at tt: below about 1 V the
       transfer TG's PMOS half is off and its NMOS channel charge lands on C2.
     - major
     - The transfer TG has a dummy of each kind on the electrode side and the switch is 0.56 um
       wide (note on the pixel's transfer charge).
     - pixel_steps bench (the write step on C1 and the transfer step on C2 at the lowest, middle
       and highest levels); the pixel's own configuration, row pixel_switch_error at most 5 mV at
       slow, tt and fast; electrode_error_stretch in the codes bench at every corner.
   * - 17
     - A C1 plate facing the electrode couples about 3 % of every electrode step into C1, about
       55 mV for a full swing.
     - major
     - C1's top plate, the one towards the electrode, is on vss, and its bottom plate is under the
       metal4 plane; the column lines run away from the c1 track (note on the pixel layout's
       coupling).
     - The extracted pixel in every row that simulates it; the electrode sees 0.12 fF of C1 in the
       extraction. The planted layout fault follower_well_tap_vss, caught by LVS in the pixel's
       configuration, guards the drawn pixel.
   * - 18
     - Two 10 x 10 um MIMs do not fit the 16 um pitch that the column netlist assumed, and the MIMs
       take the metal layers of the column's vddp and shield.
     - major
     - The drawn 2 x 2 tile sets a 20 um pitch, C1 and C2 at 6.6 x 18 um (about 245 fF), and the
       column's segment, rail and row-line R and C follow the extracted tile.
     - column_cap bench and the rows column_write_cap, column_sense_cap, column_row_cap and
       column_global_cap against the extracted pixel (note on the column capacitance).
   * - 19
     - The codes bench wrote its levels in falling order, so no transfer moved the electrode by
       more than 150 mV and an error that follows the previous level stayed hidden.
     - major
     - 17 frames, written levels 0, 15, 0, 14, 1, 13, ... 8, 7: every level once at least, and
       transfers that swing the electrode from one extreme to the other both ways.
     - codes bench at every corner.
   * - 20
     - The replica loop that presets the write line runs in every preset and through the
       transfer, but no bench showed its phase margin.
     - major
     - The loop bench breaks the preset loop with the write line and the pixel in preset as the
       column loads them, at the lowest, middle and highest codes, and biases the sink as the row
       slice does (0.4 uA diode, about 0.41 uA in the follower).
     - Row preset_loop_phase_margin, at least 55 degrees, at every corner.
   * - 21
     - The drawn column amplifier was 544.7 x 111.3 um, 27 pitches of the 20 um column; 320 of them
       cannot sit beside the array.
     - major
     - Redrawn as a strip 39.66 um wide and 611.66 um tall: the device groups turned with their long
       gates along the strip in two lanes beside a channel of metal3 tracks, the input pairs
       common-centroid with dummies, the folding sources and summing mirror interdigitated, the
       replica in its deep n-well, the two Miller capacitors stacked at the foot (note on the
       strip's upward slew). The C-2C DAC (37.2 um) and the segment selector (26.0 um) are drawn as
       strips too.
     - drawn bench of each block's configuration, rows amp_strip_width, dac_strip_width and
       selector_strip_width (at most 40 um), the height printed beside; every row of the channel on
       the extraction of the three blocks and the pixel.
   * - 22
     - The pixel's light shield was open: the metal4 cut around C2's via strip ran past the
       electrode's edge, 12.7 um2 of the 2 x 2 tile with no metal from metal1 to metal5.
     - major
     - The metal4 cut lies 1.1 um inside the electrode and the vss plane covers the ends of C2's
       top plate (note on the pixel's light shield).
     - drawn bench in the pixel's configuration, row tile_open_area at most 0 um2; the planted
       layout fault shield_cut_past_electrode reopens the cut and is caught by that row.
   * - 23
     - The row slice's sink-bias mirror had its sources on vddp and its gate from vdda, and no bench
       swung a flat field or drew the array's supply current through a common impedance.
     - major
     - The sink-bias generator takes every vddp-side gate from a reference on vddp (note on the row
       sink). The array transfer bench draws the channel's vddp and vdda currents, scaled by 319
       more columns, through 0.8 ohm and 0.3 nH on vddp and on vss, with the load pixels holding
       the inverted field of a flat image.
     - array_transfer bench at every corner: rows array_electrode_error (at most 20 mV) and
       array_vddp_headroom (at least 0.5 V over C1's highest level).
   * - 24
     - Channel power counted vdda and vddl only; the row slice's vddp current and the sequencer were
       left out, and the note on the row sink said that the specification leaves vddp out.
     - major
     - The channel's figure follows the array's partition: the strip whole, one 320th of the shared
       blocks and of the row drivers' static current, vddp's non-pixel current included, the
       sequencer's share from the flow's report_power at the typical corner; the lone-channel
       figure is printed beside it (note on the channel power). The note on the row sink is
       corrected.
     - codes bench at every corner, row channel_power, with the parts of both figures; flow bench,
       row flow_power_committed.
   * - 25
     - The C-2C ladder was trimmed for estimated wiring on vdac, n0 and n1, and its trimmed units
       were not identical, which a drawn common-centroid array cannot match.
     - minor now, major once drawn
     - Drawn with ten equal 22 um units in one row, vss dummies at the ends, nothing under the plates
       of n0 and n1, vdac routed away from the phase lines over a vss shield. Trimmed at tt from its
       extraction and the extracted amplifier's mean input load with 114 units of 2 um beside the bit
       plates (note on the drawn DAC's bit weights).
     - DAC's configuration, row dac_bit_weights (at most 0.2 % from 1/8, 1/4 and 1/2), met at tt and
       pending at slow and fast, where the load that does not scale with the MIM units moves the
       gain by 0.6 to 0.8 %; codes bench at every corner.
   * - 26
     - At transfer one sink-bias generator drives every row's nsink, about 0.69 nF; the 4 uA
       generator reached about 90 mV by xf off.
     - major
     - The generator is a follower on vddp with 4 uA standing and a boost of 96 uA from sinks on to
       xf off (note on the row sink).
     - array_transfer bench at every corner, with the rest of the array's nsink on the generator
       through a 4.8 mm feed: row array_nsink_settling (within 4 mV of the program value 3 us
       after sinks on), and the falling full-swing transfer in array_electrode_error.
   * - 27
     - A frame buffer shows a sub-frame one period after it is written, so one colour counter for
       the gamma set and the light lights the data of one colour under the next.
     - major
     - The sequencer keeps a write colour, which selects the set, and a display colour, loaded from it
       at each transfer start, which selects the light. A light rises light_delay lines after the
       transfer ends and only after a transfer of a frame that wrote all 240 rows, began after reset
       and did not end at a mode change (note on the light at the transfer start).
     - logic bench (logic_bench): the lit colour against the set in force at each shown row's write
       off, no light in the first sub-frame after reset or after a mode change, light delays of 0, 40
       and 250 lines; the planted fault light_from_write_colour; the model bench's six sub-frames
       (each colour lit under its own set).
   * - 28
     - The set switching at the raw VSYNC, which may fall inside line 240, moves that row onto the
       next colour's set.
     - major
     - The set switches at the deferred transfer start, with every set off for four counts, and the
       mode is registered there; gamma_mux opens a set only while its select is the only one high.
     - logic bench with VSYNC at counts 10, 150 and 270 of line 240 and the break-before-make checked
       at every change; colour bench at every corner (colour_first_line_error, the first line after
       each of nine set changes); gamma_mux benches (gamma_mux_overlap, gamma_mux_settling,
       gamma_mux_interlock) and the planted fault mux_interlock_removed.
   * - 29
     - A free-running colour counter stays wrong for ever after a reset mid colour frame or a lost
       VSYNC.
     - major
     - A colour input from the host, sampled with each accepted VSYNC, reloads the write colour every
       sub-frame.
     - logic bench with a reset inside a colour frame and a dropped VSYNC.
   * - 30
     - The array needs 320 codes a line, but the partition held one code latch in the shared
       sequencer, so a 16 MHz code bus would cross every strip while the loops settle.
     - major
     - Open. A load and a hold register in each strip, through the stock flow as a strip macro, the
       inversion applied once at entry, vdac, the amplifier's inputs and the sense line shielded.
     - Open: the completed strip's issue, the strip logic's flow at slow and fast and the codes bench
       with the bus toggling a worst pattern.
   * - minor
     - The column netlist put the pixel's 1.72 fF between the write and sense lines to ground; a
       metal1 line with no net crossed every pixel beside the sink.
     - minor
     - The column netlist puts that capacitance between the two lines, a share in each segment
       (note on the column capacitance); the metal1 line is removed from the pixel's layout.
     - loop bench (amp_loop_phase_margin, preset_loop_phase_margin) and column_cap rows on the new
       netlist; row pixel_stray_nets (at most 0 nets without a pin) in the drawn bench.

Status of the covers in the CI run of commit 244a7b4 (started 2026-12-24 07:57 UTC, `bash .ci/run` on a
clean clone, exit 0), with the segment selector, the C-2C DAC, column_amp and the pixel extracted from
their layouts: SIGNOFF PASS for the column amplifier's, the selector's and the pixel's configurations,
SIGNOFF OPEN for the channel's and the DAC's, whose failing rows stand in signoff/pending. Run there and
met at every corner that their rows name: the codes bench (findings 2, 4, 11, 16, 19, with
channel_power by the partition for 24 and error_with_hold_mv for 13), the mismatch bench with 30 fixed
seeds at slow (3, 15), the column_cap rows (5, 18, and the write-sense coupling of the minor row), the
droop bench (9), the loop bench with preset_loop_phase_margin (10, 20, and the minor row), the settle
bench (1), the array_transfer bench (23, 26), the flow bench with flow_power_committed (24), the logic
bench around the channel model in both modes, 29405 checks with no failure and no unknown output after
reset (6, 7, 11, 12, 14, 27, 28, 29), the colour bench, 4.39, 4.76 and 7.73 mV at slow, tt and fast on
the first line after each of nine set changes (28), the gamma_mux benches, 33.92 ohm at slow, no
overlap of two sets and no current between sets with two selects high (28), the model bench's colour_dc_drive, 2.369 mV, with every sub-frame lit under
its own colour (27), and the drawn benches' width rows of the three strip blocks, 39.66, 37.2 and 26.0
um (21).
The powerup bench (8) met powerup_phase_overlap, powerup_phases_off, powerup_peak_vdda, powerup_peak_vddl
and powerup_first_code; powerup_peak_vddp was not met (389, 445 and 481.2 uA at slow, tt and fast against
350 uA), because its 1 us window holds the transfer that the array's sink bias now makes work, and it
stands in signoff/pending after three recorded attempts (note on the power-up peak at transfer). The
DAC's dac_bit_weights (25) was met at tt (0.065 %) and not at slow and fast (0.667 and 0.800 % against
0.2 %), because the load that does not scale with the MIM units moves the gain across the cap corners;
it stands in signoff/pending after three recorded trims (note on the drawn DAC's bit weights). The
phases stay off with enable low, which is the failing case of finding 8, and the row_phases_ungated
fault is caught. The planted faults transfer_pmos_gate_xf, row_phases_ungated, write_pmos_on_read_line,
inversion_out_of_step, sink_boost_switch_phase, light_from_write_colour (27) and mux_interlock_removed
(28) were caught. In the pixel's configuration DRC, LVS,
the pixel_switch_error row (16), the drawn bench's tile_open_area and pixel_stray_nets rows (22 and the
minor row) and the planted faults follower_well_tap_vss (17), shield_cut_past_electrode (22) and
stray_line_beside_nsink passed; in the column amplifier's, DRC, LVS, amp_loop_phase_margin and
amp_strip_width passed; in the selector's, DRC, LVS, selector_settling and selector_strip_width passed;
in the DAC's, DRC, LVS and dac_strip_width passed. Not run in CI, because no row of the channel uses
them: the dac bench (2), the dac_weights_amp bench (25) and the shifters bench (7, 8); the
dac_weights_amp bench was run at slow, tt and fast on commit 290280b, whose DAC and amplifier this run
shares (note on the drawn DAC's bit weights), and the dac and shifters benches were last run on earlier commits (note on the array
transfer, note on the crossings). Run outside CI and recorded in their notes: the second mismatch draw
of 100 samples at slow with seed 13 on commit 290280b, before the multiplexer's share joined the bus
(15), the crossings (7), the rail
comparison (4) and the boost sizes of the power-up peak (8, 26). Open: 30, named above with the part of
the work that will cover it, the power-up peak on vddp of finding 8's row and the DAC's
weights at slow and fast of finding 25's row.
