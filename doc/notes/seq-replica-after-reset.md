# Sequencer: write line undriven between reset and the first line

## Seen

In the first whole-channel run the write line floated after reset until the first programmed
line: the amplifier's inverting input was on neither the replica nor the sense line, so the
amplifier railed and the first preset started from a rail.

## Cause

rtl/sequencer.sv cleared fb_rep and fb_sen in reset and set fb_rep only at a line's preset.
Between reset and the first VSYNC no line is programmed, so no feedback path was closed.

## Fix

While no line is busy and neither feedback select is on, the sequencer sets fb_rep, so the
replica loop holds the write line at the replica level from the first clock after reset. The
benches also start their measured frames after a first transfer.

## Run

`make test-logic` (tests/sequencer_tb.sv, 12428 passed, 0 failed) and the codes deck at tt.
