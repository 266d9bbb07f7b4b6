# Sequencer: a light delay that ends at the transfer start lights the wrong sub-frame

## Seen

The first run of the field-sequential logic bench failed four checks. light_delay was 250 lines,
and the next VSYNC came together with the 250th HSYNC after the transfer. The green enable rose
at that VSYNC's transfer start and was still on when the sinks rose. It stayed on over the blue
sub-frame that followed, until blue's own enable replaced it 250 lines later, so blue rows were
lit green for a whole sub-frame.

## Cause

When the delay's last HSYNC is taken in the same count as the VSYNC, the light counter matches in
the count of the transfer start. The transfer start drops the lights and clears the wait, but
the light block comes later in the same always_ff. Its non-blocking assignment therefore won, and
it raised the display colour of the frame that was leaving the electrodes. The 8-bit light_delay
reaches 255 lines, which is longer than a sub-frame of 250 lines, so the coincidence needs only a
long delay and a VSYNC that comes with an HSYNC.

## Fix

The transfer start's condition is now one signal, xfer_start, and the light block is gated by it.
A delay that ends in the count of a transfer start is dropped, because its frame is leaving the
electrodes. The lights of the new frame then wait for their own full delay.

## Run

`python3 -m meas.logic --dir build/logic --require-zero` (Icarus 13.0) gave 4 failures before the
fix, among them "lights 010 on at the transfer", and 0 failures in 29405 checks after it.
