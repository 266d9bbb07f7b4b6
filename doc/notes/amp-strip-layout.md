# Column amplifier: upward slew of the first 40 um strip

## Seen

The first layout of the amplifier as a strip 40 um wide passed DRC and LVS, and its phase margins matched the earlier two-row layout. On its extraction, though, the amp bench at tt read an upward slew of 1.01 V/us and a downward slew of 1.27 V/us. The two-row layout of the same circuit, extracted and run on the same bench, reads 1.11 V/us both ways. The figures quoted for that layout in the note on the first extraction's slew and input load (1.32 and 1.50 V/us at tt) come from before the Miller capacitors grew to 34 um squares, so they no longer apply.

## Cause

The up-boost pair's common source bu ran 25 um past the pair. The tail devices of both boost pairs had been drawn as separate groups, and their bu and bd strips had landed at the far ends of those groups. The up-boost mirror's gate du had been placed beside the summing mirror, 190 um from its pair. In addition, the channel's first rule for neighbours had allowed the bias lines beside the inputs. An input step couples a useful part of a bias line's 1 uA into it through 12 to 15 fF. The tt bench was run on copies of the extracted netlist with some coupling capacitors taken out. Taking out the capacitors of bu alone brought the upward slew from 1.01 to 1.19 V/us.

## Fix

The tail devices' bu, bd, du and dd strips now face their pairs. The up-boost and down-boost mirrors stand in the right lane beside their pairs. The boost nodes take their slots first, next to their groups, so their drops cross no other track. Only the supplies and the pairs' common sources may lie beside a sensitive net. The output and the phase lines keep off the folding and summing nodes. After the fix bu carries 28 fF (33 fF in the two-row layout), du 20 fF (51 fF), inp 61 fF (57 fF) and inn 59 fF (75 fF).

## Run

`make build/gds/column_amp.gds`, `signoff run signoff/column_amp.toml --only drc,lvs`, `signoff extract signoff/column_amp.toml column_amp` and `signoff sim signoff/column_amp.toml amp --corner slow,tt,fast -j 2` were run on the strip and on the two-row layout drawn from the previous script. The wiring capacitances are sums over the extracted netlist's capacitors on each net.

| Layout | Corner | Phase margin (deg) | Slew up (V/us) | Slew down (V/us) |
|---|---|---|---|---|
| two rows | slow | 85.15 | 1.167 | 1.185 |
| two rows | tt | 80.04 | 1.111 | 1.111 |
| two rows | fast | 72.92 | 1.076 | 1.083 |
| strip | slow | 85.17 | 1.105 | 1.203 |
| strip | tt | 80.02 | 1.057 | 1.125 |
| strip | fast | 72.82 | 1.027 | 1.094 |

The strip is still about 5% slower upward than the two-row layout. In netlists with coupling capacitors taken out, the remainder spreads over the inputs, the output stage's gates and the bias lines, a few hundredths of a V/us each.
