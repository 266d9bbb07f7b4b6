# iseline-column

iseline-column is one column-driver channel of an analog grey-scale LCoS microdisplay backplane in
SKY130. A 4-bit code per line sets the voltage of one pixel electrode, which is held for a whole
frame, and every electrode of the array is refreshed together at one global transfer. The column
amplifier closes its loop through the selected pixel's own source follower, so the frame buffer C1
is written with the follower's offset and nonlinearity already in it. The same follower, at the same
current, then copies C1 onto the electrode C2 at transfer, and its error cancels without trim.

Analog blocks use g5v0d10v5 MOS at 4.5 to 5.5 V and cap_mim_m3_1 capacitors. The sequencer is
SystemVerilog for sky130_fd_sc_hd at 1.62 to 1.98 V.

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

Every figure below is from the schematic (estimated wire loads, no extraction), at the corner
named, and names the run that made it. Rows not met are listed in `signoff/pending`, which CI
prints.

All figures come from one run: `bash .ci/run` on a clean clone of commit cf9aa14, 2026-12-22,
12 minutes on 8 cores (signoff 1.6c, ngspice 45). Its verdict is SIGNOFF OPEN: every row with a
figure is met, and the rows of parts not built yet (the real-number model, the logic bench, the
OpenROAD flow) stand in `signoff/pending`.

| row | limit | slow (4.5 V, 0 C) | tt (5.0 V, 27 C) | fast (5.5 V, 70 C) |
|---|---|---|---|---|
| function_typical: sixteen codes, worst electrode error | at most 20 mV | | 10.23 mV | |
| electrode_error: every code after transfer | at most 20 mV | 7.60 mV | 10.23 mV | 12.15 mV |
| function_corners: smallest step between levels | at least 0 | 100.3 mV | 100.7 mV | 100.1 mV |
| electrode_error_mismatch_low: mean and 3 sigma, 30 samples | within 30 mV | -29.31 to 12.23 mV | | |
| electrode_error_mismatch_middle | within 30 mV | -12.91 to 12.43 mV | | |
| electrode_error_mismatch_high | within 30 mV | -10.65 to 14.41 mV | | |
| readback_settling: sense line 5 us into program | at most 10 mV | 1.553 mV | 0.046 mV | 0.801 mV |
| loop_phase_margin: least of three codes | at least 55 deg | 83.7 deg | 81.5 deg | 78.7 deg |
| droop: C2 over 5.6 ms at 70 C | at most 20 mV | 0.379 mV | 0.418 mV | 0.464 mV |
| channel_power: pixels and row drivers excluded | at most 100 uW | | 73.2 uW | |
| electrode_error_stretch (a stretch goal) | at most 10 mV | 7.60 mV | 10.23 mV, missed | 12.15 mV, missed |
| follower_current_stretch (a stretch goal) | at most 0.5 uA | 0.398 uA | 0.406 uA | 0.419 uA |
| column_write_cap, column_sense_cap (project rows) | within 5 % | | 1.000, 1.000 | |
| column_row_cap, column_global_cap (project rows) | within 5 % | | 0.979, 0.997 | |

The lowest code under mismatch has the least margin, 0.7 mV at its 3 sigma edge. The electrode
error grows towards the lowest level at every corner (+2.6 mV at the highest level, -10.2 mV at
the lowest, at tt), a slope that the corners and mismatch work has still to explain. The planted
fault (the transfer PMOS's body on vss) moves the droop row out of its limit, as signoff's fault
check requires.

## Use

The sixteen codes through the whole channel at typical, with their table:

    make && signoff sim signoff/iseline.toml codes --corner tt

It takes about 7 minutes on one core and leaves the table of frames, with each frame's electrode,
VCOM and vdac at the end of sample and at write off, in
`build/signoff/iseline/spec/codes/tt/codes.txt`.

The tests, as CI runs them on a fresh machine (apt and pip installs, build, pytest, the sequencer's
Icarus bench, then the whole sign-off):

    bash .ci/run

Both need `signoff`, the project's sign-off tool, together with ngspice 45 with d_cosim, Icarus
Verilog and the sky130A PDK under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed
off. SIGNOFF OPEN means that every failing item stands in `signoff/pending` with its reason.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | the five analog blocks, one SPICE subcircuit a file |
| rtl/ | the sequencer and its d_cosim wrapper |
| benches/ | ngspice decks, the column, the channel top level and the bench stimulus |
| meas/ | measurements in Python, run after each deck |
| tests/ | pytest tests of the measurements and the sequencer's Icarus bench |
| signoff/ | the locked limits, the project's configuration and the pending list |
| doc/ | the design review table, interfaces and design notes |
