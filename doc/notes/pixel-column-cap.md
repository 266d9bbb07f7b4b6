# Column capacitance check

The column_cap bench compares each line of the column, less its estimated wire, with 239 pixel loads (n=1) and the live pixel, or with 320 pixels for the live row lines, from the imaginary part of the current at 1 MHz.

| figure | tt | note |
|---|---|---|
| cap_write_ratio | 1.000 | |
| cap_sense_ratio | 1.000 | |
| cap_global_ratio | 1.101 | worst is xf_b |
| cap_row_ratio | 0.887 | worst is rd_b with the row on |

The write and sense lines meet 5 %. The global and row lines do not.

## Global lines

A pixel_load scales its widths by n, and a device n times as wide is not quite n narrow devices. In the kit's model the 0.42 um PMOS of the transfer TG loses a larger share of its drawn width than a 12.6 um one, so xf_b reads 10 % high against 239 separate pixels. Giving the wide device nf = n with the same total width was tried, and ngspice found no model bin for the 0.42 um fingers, so it was dropped.

## Row lines

The other 319 pixels of the live row are switches whose channels connect to nodes held near C1 (2.24 V) and near the follower source (1.62 V) by diode stacks. The PMOS sense and write switches sit near their threshold at these levels, so their gate capacitance follows the exact channel level, and rd_b reads 11 % low with the row on and wr_b 10 % high with it off. The sink gates of the row are a capacitance of 3.87 fF each, as this bench measures on one pixel, and meet 1 %.

Run: `signoff sim signoff/iseline.toml column_cap --corner tt --out build/work/pixel`.
