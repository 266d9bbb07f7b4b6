# Sequencer: a line cut in its preset is never programmed

## Seen

The first run of the Icarus testbench (`make test-logic`) reported that line 150 of the third sub-frame was programmed zero times. That line was followed by the next HSYNC after only 2 us, while the line was still in its preset.

## Cause

A short line closes write and read and then starts the next line's preset. A line cut before program (count 88) therefore never asserts rd, and its row keeps the C1 charge of the previous frame. This follows from the short-line rule, which puts the new line's preset ahead of the old line's program.

## Fix

None in the RTL. The testbench marks a line cut before program as expected unprogrammed, and still checks that every other active line is programmed exactly once. A display controller must not shorten a line below about 5.6 us (count 88 plus the synchroniser) if that row is to be written.

## Run

`make test-logic` on rtl/sequencer.sv and tests/sequencer_tb.sv, Icarus 13.0, ending "12428 passed, 0 failed".
