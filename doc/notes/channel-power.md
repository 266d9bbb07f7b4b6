# Channel power by the array's partition

The specification's channel power row (at most 100 uW at 5.0 V typical, pixels excluded) judges
`codes.channel_uw`. The figure is what one column of the 320 by 240 array costs: the channel strip's
own power, a 320th of every block that the array shares, and the column's share of the 240 row
drivers. vdda, vddl and the current that vddp carries outside the pixels all count. The codes bench
also prints `channel_lone_uw`, the same channel alone, with every shared block and its one row-driver
slice counted whole.

## Measurement

The channel top level (benches/channel.spice) has a 0 V probe on the supply pin of every block, and
the bench has one on its 1 uA bias reference. bias_level_shift brings out the 5 V gates of the code
bits (sel0..3, b1, b2) on a pin of their own, vdda_code. The code bits' latches stay on the shared
latch supply, because that supply carries the enable keeper that bounds the power-up current.

| probe | pin | part |
|---|---|---|
| selector, dac, amplifier | vdda of segment_selector, c2c_dac, column_amp | strip |
| code | vdda_code of bias_level_shift | strip |
| bias_leg | ibn, from bias_level_shift into column_amp | strip |
| shared | vdda of bias_level_shift, which also feeds the ibn leg | shared |
| reference | the bench's ibias source on vdda | shared |
| shifters | vddl of bias_level_shift | shared |
| row | vddp of bias_level_shift: row-driver slice and sink-bias generator | row, shared |
| sequencer | vddl of the sequencer's kit output buffers | sequencer |
| column | vddp of the column | pixels, left out |

Each current is averaged over four windows of the codes run: enable low before the first line
(0.1 to 0.45 us), and in each of the 17 frames the line (22.4 us from HSYNC), the blanking with its
transfer (the next 22.4 us) and the idle end of the blanking (from 3.4 to 0.4 us before the next
HSYNC, after the sinks are off). The bench puts a transfer after every line, but the array has one in a sub-frame of
250 lines, so each current is weighted as the sub-frame draws it: 240 lines, one blanking line with
the transfer and 9 idle blanking lines. The blocks on each supply must add up to the supply's own
current within 0.1 % in every window, and no block may deliver current, so a probe with its sign
swapped or a block without a probe fails the bench.

## Attribution

| part | current | counts in channel_uw | reason |
|---|---|---|---|
| strip | selector, DAC, amplifier, code-bit gates, ibn leg | whole | one a column; the ibn leg is a current into each strip |
| shared, standing | shared vdda less the ibn leg, the bias reference, the shifters' vddl, in the idle window | a 320th | the mirror reference, the vsink diode and the common-phase shifters are one an array; the amplifier takes only vsink's gate voltage, which every strip can mirror |
| shared, switching | the same pins above their idle current | whole | each common-phase driver (pre, fb_rep, fb_sen, rst, b0, en, wr, rd, xf, sink) charges one strip's share of its line in the bench, and the array's line charge grows with the strips it crosses |
| sink-bias generator | the row slice's idle vddp less its vddp with enable low | a 320th (in the shared part) | one an array |
| row drivers, static | the row slice's vddp with enable low | 240/320 | 240 drivers an array, each static CMOS, so this is leakage |
| row drivers, line switching | the row slice's vddp in a line above idle | a 320th, in 240 lines | the bench loads the row lines as a whole row of 320 pixels, and one row switches a line |
| row drivers, transfer | the row slice's vddp in blanking above idle | whole, once a sub-frame | the bench loads xf, xf_b and nsink_g with the column's share |
| sequencer | the flow's report_power at tt_025C_1v80 | a 320th | one an array |
| sequencer buffers | the buffers' vddl | as a shared pin | |
| pixels | the column's vddp | left out | the specification leaves them out |

The split overstates in three places. Shared switching counts whole, and includes the shifters'
internal switching, which the array pays once. The enable-low current of the row slice includes the
off generator's leakage. A boost of the sink-bias generator at transfer reads as transfer switching
and counts whole. None of these can be told apart at the pins.

The sequencer's logic runs in d_cosim in the bench's logic pass and reaches the channel deck as a replay of
its outputs, so it draws nothing in the deck, and its share comes from the flow.
`make flow` runs flow/power.tcl on the routed sequencer with the typical library, the SDC's 16 MHz
pclk, 0.1 transitions a clock on every other input and rst_n held high, and writes the total into
flow/sequencer_power.txt, which the codes bench reads. The flow bench repeats the report and the
project's row flow_power_committed fails when the committed figure is more than 5 % away from it.

## Run

`signoff sim signoff/iseline.toml codes --corner tt` and `signoff sim signoff/iseline.toml flow`
on commit 56361a0, column_amp and pixel extracted, the other blocks schematic.

| figure | uW |
|---|---|
| power_strip_uw | 61.89 (amplifier 56.22, ibn leg 5.43, code-bit gates 0.24) |
| power_shared_uw | 1.166 (standing 0.040, switching 1.061, sink-bias generator 0.064) |
| power_row_uw | 0.047 (static 0.001, line switching 0.029, transfer 0.017) |
| power_sequencer_uw | 0.484 (flow 0.452, output buffers 0.033) |
| channel_uw | 63.59 |
| lone_shared_uw | 34.48 (sink-bias generator 20.53) |
| lone_row_uw | 9.29 |
| lone_sequencer_uw | 144.5 |
| channel_lone_uw | 250.2 |

The generator's standing current was 4.11 uA and the row drivers' static current 0.23 nA. The flow's
report_power gave 144.5 uW (internal 96.0, switching 48.5, leakage 0.002). The same codes run gives
74.68 uW by the earlier figure, vdda and vddl averaged over the bench. The new figure is lower because
the 2.58 uA of standing bias (the bench's reference, the mirror's reference leg and the vsink diode)
now counts a 320th, and vddp and the sequencer add 0.6 uW.
