# Column: the lumped PMOS switches loaded their lines 10 % off

## Seen

The column_cap bench compares each line of the column, less its estimated wire, with 239 pixel
loads (n=1) and the live pixel, or with 320 pixels for the live row lines, from the imaginary part
of the current at 1 MHz. The first cut gave, at tt (`--out build/work/pixel`):

| figure | first cut | now |
|---|---|---|
| cap_write_ratio | 1.000 | 1.0001 |
| cap_sense_ratio | 1.000 | 1.000 |
| cap_global_ratio | 1.101 (xf_b) | 0.997 |
| cap_row_ratio | 0.887 (rd_b, row on) | 0.979 |

## Cause

pixel_load and the column's row switches stand for n pixels by one device n times as wide. The
kit's models are binned by width, so a 12.6 um or 67 um PMOS took the parameters of a wide bin,
whose gate capacitance per width differs from that of the 0.42 um device of one pixel. The PMOS
switches of the row sit near their threshold at the held levels (C1 near 2.24 V, follower source
near 1.62 V), where that difference shows most. A first try with nf = n failed because ngspice
bins by total width unless told otherwise, and then by a finger width that rounds below 0.42 um.

## Fix

Each lumped device has as many fingers as the pixels it stands for, and pixel_load sets ngspice's
`wnflag` option so that models are binned by one finger's width. The row switches use fingers of
0.42001 um, because 0.42 um times the count, divided back, rounds below the smallest bin. The sink
gates of the row stay a capacitance of 3.87 fF each, as the bench measures on one pixel.

## Run

`signoff sim signoff/iseline.toml column_cap --corner tt --out build/work/lead/cc3`: the "now"
column. The project rows column_write_cap, column_sense_cap, column_row_cap and column_global_cap
judge these figures within 5 %.

## Drawn pixel

Once the pixel is drawn, the bench's pixel is the extracted one, wire included, so each line of the
column is judged against the pixels it stands for as drawn: the write, sense, xf and xf_b lines against
239 pixels besides the live one, the row lines against 320, and nsink_g against 239 pixels' nsink
plus its own wire, which no pixel port reaches (column_sink_line_c). The column's wire estimates come
from the extracted pixel at the 20 um pitch of the tile. The extracted pixel's nsink reads 9.0 fF, of
which the row wire is 6.05 fF, so a lumped sink gate of the row is now 2.93 fF, and the other rows'
nsink lines add 5.1 fF a row to nsink_g besides the loads' own sink gates.

| figure | drawn pixel |
|---|---|
| cap_write_ratio | 1.020 |
| cap_sense_ratio | 0.991 |
| cap_global_ratio | 1.011 |
| cap_row_ratio | 1.017 |

Run: `signoff sim signoff/iseline.toml column_cap --corner tt` with the pixel's layout key in place.

## Write–sense coupling

The extracted pixel has 1.72 fF between its write and sense lines, part of their 6.2 and 6.4 fF a
pixel. The column put all of it to vss, which hid a path of about 411 fF a column from the
amplifier's output (write) to its inverting input (sense) that bypasses the follower. Each segment
now puts 30 x 1.72 fF between its two lines and the rest to vss, so the column_cap figures, which
drive one line with the others held, stay as they were.

| figure, tt | coupling to vss | coupling between the lines |
|---|---|---|
| cap_write_ratio | 1.0244 | 1.0244 |
| cap_sense_ratio | 0.9958 | 0.9958 |
| pm_min_deg (loop) | 71.54 | 77.58 |
| preset_pm_min_deg (loop) | 88.49 | 88.59 |

The path adds phase lead at the loop's crossover (177 to 254 kHz), so the margin rises. Runs:
`signoff sim signoff/iseline.toml loop --corner tt` with `column_write_sense_c` set to 0 (left
column) and as committed, and `signoff sim signoff/iseline.toml column_cap loop --corner tt -j2`
(right column).
