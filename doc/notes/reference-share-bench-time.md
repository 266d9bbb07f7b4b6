# Channel benches: the whole gamma set multiplexer made every channel deck a third slower

## Seen

The first cut of the channel's share of the reference bus ran the whole multiplexer (its 15
switches, three shifters and gate drivers) on a copy of the channel's bus node and returned a 320th
of its current. The settle deck at tt then took 6 min 26 s of user time, against 5 min 4 s on commit
290280b and 5 min 14 s with the share below (`time signoff sim signoff/iseline.toml settle --corner
tt`, each on 8 cores beside at most two other runs). Every channel deck, the mismatch samples and the
faults' reruns would have grown alike, which puts CI past the 180 minutes of user plus sys time.

## Cause

The multiplexer adds about 180 transistors, 45 of them 100 um wide, to decks whose channel has a few
hundred, and its shifters and gate drivers switch at every transfer. The channel decks need only its
resistance in series with the bus, since its transistors and timing have their own bench.

## Fix

The share is three sets of ideal switches, each 320 times the multiplexer's bound at slow (50 ohm),
so 16 kohm in series with the 10 kohm and 2 pF share of the bus at every corner, opened by the
sequencer's set selects and held off while enable is low, as the multiplexer's own gating does. The
gamma_mux bench runs the whole multiplexer at every corner (33.92 ohm at slow against the 50 ohm
bound, `signoff sim signoff/iseline.toml gamma_mux --corner slow` on commit ea7b2fc), so the channel decks see more resistance than the multiplexer gives.
