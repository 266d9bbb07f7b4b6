Design review
=============

The project's design review found the first ten faults below by calculation on the plan, before
any circuit existed, and a second reading of the plan and the specification added three cases
(11 to 13). The review of the first landing, on the schematic at every corner, added findings 14 to
20. Each finding below gives its failing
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

Status of the covers in the CI run of commit 56a7270 (2026-12-23, `bash .ci/run` on a clean clone,
exit 0, SIGNOFF PASS for all three configurations), with column_amp and the pixel extracted from their
layouts. Run there and met at every corner that their rows name: the codes bench (findings 2, 4, 11, 16,
19), the mismatch bench with 30 fixed seeds at slow (3, 15), the column_cap rows (5, 18), the droop bench
(9), the loop bench with preset_loop_phase_margin (10, 20), the settle bench (1), the electrode_hold bench
(13), the powerup bench (8), and the logic bench around the channel model, 13830 checks with no failure
and no unknown output after reset (6, 7, 11, 12, 14). The planted faults transfer_pmos_gate_xf,
row_phases_ungated, write_pmos_on_read_line and inversion_out_of_step were caught. In the pixel's
configuration DRC, LVS, the pixel_switch_error row (16) and the planted fault follower_well_tap_vss (17)
passed; in the column amplifier's, DRC, LVS and amp_loop_phase_margin passed. Not run in CI, because no
row of the channel uses them: the dac bench (2) and the shifters bench (7, 8), which were run with
`signoff sim` at the corners and crossings named in their notes. Run outside CI and recorded in their
notes: the second mismatch draw of 100 samples (15), the crossings (7), the rail comparison (4). No cover
is open.
