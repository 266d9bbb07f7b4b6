# Column amplifier: slew and input load of the first extracted layout

## Seen

The first layout that passed DRC and LVS ran every routing track from the left end of the block to its last connection. On its extraction the amp bench read an upward slew of 0.93 V/us at every corner, against 1.34 V/us on the schematic, and the inputs carried 138 fF (inp) and 148 fF (inn) of wiring. The downward slew and the phase margins moved by less than 3 degrees.

## Cause

The up-boost pair's common source and n-well (bu) carried 104 fF, a third of it coupled to the parallel track of the down-boost pair. During an upward step bu follows the inverting input at the slew rate, and charging it took about half of the 0.25 uA boost tail, so less current was left above the threshold device to drive the boost mirror. Removing the coupling capacitances of bu alone from the extracted netlist brought the slew back to 1.23 V/us. The input load counts in the DAC's output capacitance, which the ladder's termination is trimmed for.

## Fix

Each track now runs only between its outermost connections, a net that reaches both halves of the channel crosses it near its own devices, and the slew boost, its bias and the input selector sit under the input pairs. The inputs, the boost pair's source and the output-stage gates have quiet tracks beside them in the upper half. The up-boost output mirror was widened from 4 x 5 um to 4 x 6.5 um to restore the margin.

## Run

`make layout`, `signoff extract signoff/iseline.toml column_amp` and `signoff sim signoff/iseline.toml amp --corner slow,tt,fast -j 2` on each layout. The wiring capacitances are sums over the extracted netlist's coupling capacitors of each net. After the fix inp carries 60 fF and bu 41 fF, and the extracted amp bench reads 1.38, 1.32 and 1.28 V/us upward and 1.59, 1.50 and 1.46 V/us downward at slow, tt and fast.

The slews above date from before the Miller capacitors grew to 34 um squares. On the same bench, the
two-row layout with the 34 um capacitors reads 1.17, 1.11 and 1.08 V/us upward at slow, tt and fast
(note on the strip's upward slew).
