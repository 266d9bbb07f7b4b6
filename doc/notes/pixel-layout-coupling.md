# Pixel layout: held nodes coupled to the column and row lines

## Seen

The first extraction of the drawn pixel, with the write, sense and vddp column lines between the nmos
and pmos switches and the device strips next to the gate lines, gave these wiring capacitances to the
two nodes that hold a level (fF):

| coupling | first layout | now |
|---|---|---|
| c1 to write | 0.51 | 0.095 |
| c1 to sense | 0.29 | 0.009 |
| c1 to wr, to wr_b | 0.54, 0.07 | 0.047, 0.041 |
| electrode to xf, to xf_b | 0.42, 0.79 | 0.150, 0.143 |
| electrode to rd_b | 0.81 | 0.010 |
| electrode to sense | 0.45 | 0.018 |
| electrode to fs | 0.66 | 0.34 |
| c1 to electrode | 0.18 | 0.12 |

On C1 and C2 (about 275 and 285 fF with their wiring) 0.5 fF is 1.8 mV for every volt that the
line moves. The write and sense lines move with every other row while C1 waits for the transfer, and
the unequal couplings to wr and wr_b, or to xf and xf_b, add a fixed step at write off or at the end
of the transfer.

## Cause

The pmos strip of the write TG returned to the c1 track under the write strip, 0.14 um away, and the
electrode strips of the transfer TG and the dummies ran beside the rd_b and xf_b lines. The sense track
ran beside the electrode track.

## Fix

The c1 and electrode tracks are on the left, under C1's bottom plate contact and the electrode's
island, and the column lines are on the right, where only the write and sense strips reach them. A vss
guard in metal1 runs between every band of switch strips and its gate lines, and another between the
write TG's two strips. fs runs on two tracks, so that no electrode strip crosses it. C2's bottom
plate, on vss, reaches over the nmos switches, so that vss metal lies over every device.

C1's top plate is on vss and the metal4 plane covers its bottom plate, which is on c1, so the electrode
sees 0.12 fF of C1 where a top plate on c1 would have put about 6.5 fF under it. What remains between
the electrode and fs is mostly the transfer TG's own strips. When C1 is rewritten to the other extreme
and fs follows it, the electrode moves by about 2 mV, which is most of the 5.0 mV that the droop bench
now reads at tt (1.3 mV on the schematic).

## Run

`signoff extract signoff/iseline.toml pixel`, the Cw lines of build/extracted/pixel.spice, and
`signoff sim signoff/iseline.toml droop --corner tt` with the layout key in place.
