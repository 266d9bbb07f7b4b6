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

RESULTS_TABLE

## Use

The sixteen codes through the whole channel at typical, with their table:

    make && signoff sim signoff/iseline.toml codes --corner tt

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
