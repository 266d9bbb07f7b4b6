Design review
=============

The project's design review found the first ten faults below by calculation on the plan, before
any circuit existed, and a second reading of the plan and the specification added three cases
(11 to 13). Each finding below gives its failing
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
     - codes bench with the rail RC of the column; the comparison with ideal rails is open
       (corners and mismatch work).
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
     - Icarus bench tests/sequencer_tb.sv in CI; the logic bench around the model is open.
   * - 7
     - DAC reset release and bit drive on one pclk edge let the plates connect while the reset
       still clamps.
     - major
     - At least two pclk counts between phases that must not overlap; both halves of every TG
       from one shifter.
     - Icarus bench (every gap checked); codes bench at the crossing slow, 0 C, 5.5 V, 1.62 V is
       open (crossings run).
   * - 8
     - Power-up with 5 V before 1.8 V leaves the shifters at random, with the pre-discharge and
       the amplifier on together.
     - major
     - A 5 V enable holds every phase off, the amplifier output at high impedance and the mirrors
       off. The pre-discharge is interlocked with rd and fb_sen in the 5 V domain.
     - shifters bench (enable low); the powerup bench is open.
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
       measured after transfer; tests/test_codes.py holds the negative image as a case.
   * - 12
     - HSYNCs in vertical blanking are counted as active lines, so the last rows are never
       written.
     - major
     - The vbp input sets how many HSYNC rises after VSYNC are blanking. Line 1 is the next.
     - Icarus bench with 250 HSYNCs per sub-frame and every one of the 240 lines checked once.
   * - 13
     - C1 leakage over the 5.4 ms before transfer is not in the electrode error.
     - major
     - c1_hold_mv is measured with the write and sense lines running other rows' codes.
     - droop bench, c1_hold_mv at 70 C. The project row adding it to the codes error is open.

Status of the covers in the CI run of commit cf9aa14 (2026-12-22, `bash .ci/run` on a clean clone).
Run there and met at every corner that their rows name: the settle bench (finding 1), the mismatch
bench (3), the column_cap rows (5), the droop bench (9), the loop bench (10) and the codes bench
(11); the codes bench also printed vdac_sample_error_mv and vdac_writeoff_error_mv (2), which have
no limit of their own. The Icarus bench ran and passed, 12428 checks (6, 12). Not run in CI,
because no row uses them: the dac bench (2) and the shifters bench (8), each run
with `signoff sim` at tt only, in earlier work on the blocks.
Open as the table says: parts of 4, 6, 7 and 8, and 13, which stands in signoff/pending as
electrode_error_with_hold.
