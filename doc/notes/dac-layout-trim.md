# C-2C DAC: bit weights of the drawn ladder across the corners

## Seen

The drawn ladder (ten equal 22 um units with vss dummies at the ends, layout/c2c_dac.tcl) carried no
trim at first. With 60 fF on vdac, its extraction at tt put every level low: b0, b1 and b2 alone gave
weights 5.5, 4.7 and 3.9 % under 1/8, 1/4 and 1/2, and code 7 of a 0.6 V segment sat 22.4 mV low. Once
trimmed at tt, the weights bench (benches/dac_weights.sp) met 0.2 % there but read up to 0.67 % high at
slow and 0.80 % low at fast, against the project row dac_bit_weights of at most 0.2 % at every corner.

## Cause

Every capacitance on n0, n1 and vdac that is not a MIM unit takes charge from the bit plates and
lowers all three weights together. In the extraction n0 carries 38.4 fF to vss, n1 29.6 fF and vdac
7.4 fF, besides the amplifier's input. The amplifier's input is the largest of them and it is not
linear: with the extracted amplifier in its replica loop on the trimmed ladder
(benches/dac_weights_amp.sp, `signoff sim signoff/iseline.toml dac_weights_amp --corner slow,tt,fast`, run
outside CI), the weights at tt spread
from -0.50 % in the lowest segment to +0.22 % in the highest, because the input pairs' and the boost pair's gate
capacitance moves with the input level. The ladder alone matches their mean with 60 fF on vdac,
which is the load that the bench now uses.

A ladder of equal units cannot shrink its termination, as the schematic's odd sizes did. The trim
therefore adds 2 um units (9.3 fF at tt) beside the bit plates: 6 beside ct, 55 beside cb0, 34 beside
cb1 and 19 beside cb2, about 1.1 pF in all, in pairs of rows of five below the ladder. That trim is
right at tt only. The kit's MIM area capacitance moves by about 12 % to the cap-high and cap-low
corners (2.231 and 1.778 fF/um2 against 2.00) and its perimeter term by much more, while the 60 fF
stand-in and the wells' and wires' share do not move with it. About 5 % of the charge at vdac goes to
capacitance that does not scale, so the gain moves by about 12 % of that, 0.6 %, at each end. No
choice of additive trim units cancels a load that does not scale with the units, and a larger ladder
unit is limited by the 40 um strip: units of 24.8 um, the widest that leave room for the buses, would
take the swing only to about 0.5 %.

## Attempts

Each was drawn, passed DRC and LVS, and was run with
`signoff sim signoff/c2c_dac.toml dac_weights --corner slow,tt,fast`, with the amplifier-loaded bench
beside it. Worst bit weight error in %, the ladder alone with 60 fF:

| trim | slow | tt | fast |
|---|---|---|---|
| 2 um units centred at tt (6, 55, 34, 19 units beside ct, cb0, cb1, cb2), kept | 0.667 | 0.065 | 0.800 |
| 4 um units (36 fF at tt, less perimeter) centred at tt (1, 14, 9, 5 units) | 0.780 | 0.213 | 0.733 |
| 2 um units centred between slow and fast (8, 60, 36, 20 units) | 0.820 | 0.340 | 0.710 |

With the amplifier in place of cin the worst errors of the kept trim were 0.76, 0.50 and 1.13 % (segment
spread included) at slow, tt and fast. The row stays in signoff/pending with 0.800 % at fast. A load
that scales with the units would close it, such as an amplifier input several times smaller than the
ladder's static share, or a ladder unit that the strip's width does not allow.

## In the channel

The codes bench on the extracted DAC, selector, amplifier and pixel
(`signoff sim signoff/iseline.toml codes --corner slow,tt,fast -j 3`, measured once more after the
codes measurement allowed the wells' returned charge) read a worst electrode error of 5.84, 5.03 and
7.85 mV at slow, tt and fast, where the schematic ladder with its odd units gave 5.23, 7.31 and 9.17 mV.
vdac at write off stood 4.66, 1.37 and 3.41 mV from its level. The 6 mV aimed at for every corner is
met at slow and tt, not at fast. A trim that balanced the fast and slow gains would bring both ends to
about 6.9 mV, so the trim stays centred at tt.
