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

* trim, 2 um mim units of 9.3 fF in parallel with ct, cb0, cb1 or cb2, as the layout's trim list
* places them; none are connected until the ladder is retrimmed against the extracted amplifier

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
