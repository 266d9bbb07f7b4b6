* c-2c dac, three sections: b0 is the fixed half-lsb, b1 and b2 the code bits
* vdac = vlo + (vhi - vlo) * (b0 + 2 b1 + 4 b2) / 8 after a reset of every node to vlo
.subckt c2c_dac vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda vss

* ladder of equal 22 um mim units (0.98 pF), top plate first, bottom plates on the driven side
* the series units' bottom plates are n0 and n1, with nothing drawn under them
* termination, one unit as the ladder's c
xct n0 vlo sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* half-lsb plate, one unit
xcb0 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* first bridge, 2c as two units
xs01a n1 n0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xs01b n1 n0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* b1 plate, one unit
xcb1 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* second bridge, 2c as two units
xs12a vdac n1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xs12b vdac n1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* b2 plate, one unit
xcb2 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* trim, 2 um mim units (9.3 fF) in parallel with the ladder units, as the layout's trim list; the
* extracted ladder and the amplifier's mean input load leave every bit short, and the termination
* cannot shrink in a ladder of equal units, so the bit plates grow instead
* beside ct, 6 units
xtct_1 n0 vlo sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtct_2 n0 vlo sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtct_3 n0 vlo sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtct_4 n0 vlo sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtct_5 n0 vlo sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtct_6 n0 vlo sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* beside cb0, 55 units
xtcb0_1 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_2 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_3 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_4 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_5 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_6 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_7 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_8 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_9 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_10 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_11 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_12 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_13 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_14 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_15 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_16 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_17 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_18 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_19 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_20 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_21 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_22 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_23 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_24 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_25 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_26 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_27 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_28 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_29 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_30 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_31 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_32 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_33 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_34 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_35 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_36 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_37 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_38 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_39 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_40 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_41 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_42 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_43 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_44 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_45 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_46 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_47 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_48 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_49 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_50 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_51 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_52 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_53 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_54 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb0_55 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* beside cb1, 34 units
xtcb1_1 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_2 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_3 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_4 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_5 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_6 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_7 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_8 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_9 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_10 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_11 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_12 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_13 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_14 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_15 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_16 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_17 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_18 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_19 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_20 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_21 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_22 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_23 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_24 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_25 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_26 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_27 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_28 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_29 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_30 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_31 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_32 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_33 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb1_34 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* beside cb2, 19 units
xtcb2_1 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_2 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_3 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_4 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_5 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_6 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_7 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_8 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_9 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_10 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_11 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_12 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_13 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_14 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_15 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_16 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_17 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_18 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
xtcb2_19 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* plate drivers, 1 um / 2 um tgs: about 5 kohm, 1 pF plates settle in 50 ns
xn0h p0 b0 vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0h p0 b0_b vhi vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn0l p0 b0_b vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp0l p0 b0 vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1h p1 b1 vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1h p1 b1_b vhi vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn1l p1 b1_b vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp1l p1 b1 vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2h p2 b2 vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2h p2 b2_b vhi vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2l p2 b2_b vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xp2l p2 b2 vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* node reset, minimum tgs to keep release charge off vdac
xnr0 n0 rst vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr0 n0 rst_b vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr1 n1 rst vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr1 n1 rst_b vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
xnr2 vdac rst vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xpr2 vdac rst_b vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends c2c_dac
