# Channel benches: d_cosim stops with "time reversal in Icarus Shim VPI"

## Seen

The CI run of the first cut stopped every whole-channel deck (codes, settle, mismatch) with
`Error: time reversal (1.03125e-06->1.029067148e-06) in Icarus Shim VPI!`, first at the pclk edge
after rst_n rises, and later at random pclk edges (65.2 us in a mismatch sample). No figure came out.

## Cause

d_cosim cannot take back a step of the digital simulator. With its default output delay of 1 ns,
an output edge that Icarus makes inside a 10 ns analog step is later than the delay allows, so
d_cosim cuts the analog step back to the edge plus a third of the delay. When the shortened step
then fails to converge, ngspice cuts it again, to before the time Icarus already reached, and the
shim refuses to run backwards. Read in ngspice's d_cosim code model source (`advance()` and
`output()`).

An analog sine pclk through the pad resistor avoided the d_osc events but ran 3.4 times slower
(272 s against 81 s for 160 us at tt) and still takes the truncation path on every output edge.

## Fix

The model line that `make` writes gives d_cosim `delay=12n`, above the decks' 10 ns maximum step.
Every output then goes out directly 12 ns after its pclk edge, with no step truncation, and pclk
stays the d_osc source. Phases are whole pclk counts, so the common 12 ns shifts them all alike.

## Run

A 160 us cut of the codes deck at tt, `signoff sim` of a trial configuration under build/work/try:
no time reversal in either form, d_osc with delay 12 ns in 81 s.
