# Pixel: light through the cut around the electrode's island

## Seen

The electrode (metal5) covers each pixel but a 0.8 um border, and the metal4 plane on vss covers the
gaps between electrodes. The drawn bench measured the 2 x 2 tile of the layout as it stood at commit
27bcb33:

| figure | before | after |
|---|---|---|
| open_area_um2: tile area that neither metal4 nor metal5 covers | 15.32 um2 | 0 |
| open_area_m1_m5_um2: tile area that no metal from metal1 to metal5 covers | 12.69 um2 | 0 |
| stray_nets: nets of the extracted pixel that only capacitors reach | 1 | 0 |

The openings were two strips in each pixel, x 10.245 to 17.755 um, at y 0.515 to 0.8 um and 19.2 to
19.425 um, 5 to 7 um from the pmos drains on C1 and on the electrode. By the estimate of the design
review (finding 22), photocurrent through them under projector light can exceed the 0.7 pA that the
droop budget leaves.

The stray net was a metal1 line 0.14 um above nsink across the whole pixel, with no contact. In the
extraction it coupled 2.3 fF to nsink and carried 0.05 fF each from the write and sense lines onto it.

## Cause

The cut in the metal4 plane was drawn around the whole of C2's 18 um top plate, whose ends lie
0.17 and 0.23 um inside the electrode's edge, so the cut's outer edge reached past the electrode at
both ends of the island. The line above nsink was drawn like the row lines but given no net.

## Fix

The cut now lies between y 1.9 and 18.1 um, 1.1 um inside the electrode's edge, and keeps its 0.65 um
width. The island and C2's top-plate contacts end at 2.55 and 17.45 um, so the vss plane lies over the
last 0.9 um at each end of C2's top plate, which no rule of the kit forbids. C2 keeps its drawn size
(6.6 x 18 um). The electrode's wiring capacitance to vss falls from 35.88 to 35.47 fF.

The line above nsink is removed rather than tied to vss. No metal1 runs within 6 um of nsink on that
side, and the metal2 column lines that cross nsink cannot be screened by a line beside it. As a vss
guard it would have added about 2.3 fF to every pixel's nsink. Without it, nsink sees more of vss and
vddp directly, and the column_cap bench reads the pixel's nsink at 9.13 fF (row off) and 9.00 fF (row
on), against 8.99 and 8.86 fF before.

The rows tile_open_area (at most 0 um2) and pixel_stray_nets (at most 0) in the pixel's configuration
judge both figures, and two planted layout faults restore each slip: shield_cut_past_electrode
(8.56 um2 open) and stray_line_beside_nsink (1 stray net).

## Run

| run | before (27bcb33) | after (643c38c) |
|---|---|---|
| `signoff sim signoff/pixel.toml drawn --corner tt`, layout | 15.32 um2, 12.69 um2, 1 | 0, 0, 0 |
| `signoff sim signoff/pixel.toml pixel_steps`, error_max_mv at slow, tt, fast, layout | 1.632, 2.051, 2.837 | 1.630, 2.049, 2.834 |
| `signoff sim signoff/iseline.toml droop --corner tt`, droop_mv, extracted | 5.017 | 4.987 |
| `signoff sim signoff/iseline.toml column_cap --corner tt`, write, sense, global, row ratios | 1.020, 0.991, 1.011, 1.017 | 1.024, 0.996, 0.981, 1.015 |

`signoff run signoff/pixel.toml` on 643c38c gave SIGNOFF PASS, with DRC (Magic's full rules and the
kit's KLayout deck) and LVS clean and all three planted faults caught. The kit's KLayout deck and
Magic's full rules, run by hand on pixel_tile.gds, found no error in the tile. The before figures of
the drawn bench come from the same bench run on the GDS of 27bcb33.
