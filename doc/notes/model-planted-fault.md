# Model bench: a sink-bias slip that the follower cancels

## Seen

The first planted circuit fault for the model bench took the live row's sink gate from vsink, the
column amplifier's replica-sink bias, in place of the row slice's vsink_row
(tests/faults/live_sink_replica_bias.patch). The codes deck at tt under the patch read a follower
current of 0.550 uA against 0.416 uA without it, and its electrode errors moved by 0.2 to 0.4 mV. The
model's frames from the same block runs agreed with it within 2.25 mV, against 1.97 mV without the
fault, so model_agreement (at most 5 mV) would not have caught it.

## Cause

The live row's sink line nsink carries the same bias in program and at transfer, because the row
slice opens it for rd and for sink alike. The follower therefore runs at the higher current in both,
and its drop cancels as the pre-compensation intends. Only the 239 other rows take nsink_g.

## Fix

The planted fault is now a slip that the channel does not cancel: the driver of wr_b takes the read
line's gate (hp_rd) in place of the write line's (tests/faults/write_pmos_on_read_line.patch), so the
write switch's pmos half stays on until read off, after the replica loop has taken the write line back
below the level. The model's block runs drive the pixel's row lines from their own sources and do not
follow it. The sink-bias patch stays in tests/faults/ as a listed miss that no [[fault]] entry names.

## Run

`signoff sim signoff/iseline.toml codes --corner tt` in a clone of the project with the patch applied,
compared frame by frame with the model's frames of `signoff sim signoff/iseline.toml model --corner tt`
on the unpatched project (build/signoff/iseline.sim.model/spec/model/tt/model_codes.txt).
