* c-2c dac, three sections: b0 is the fixed half-lsb, b1 and b2 the code bits
* vdac = vlo + (vhi - vlo) * (b0 + 2 b1 + 4 b2) / 8 after a reset of every node to vlo
.subckt c2c_dac vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda vss

* ladder, 22 um units (0.98 pF), bottom plates (c1) on the driven side
* the termination is trimmed to 19.47 um and the upper bit caps raised so that the 40 fF on vdac
* (amplifier input and wire) and 20 fF of series-unit bottom plate on n0 and n1 leave exact binary weights
xct n0 vlo sky130_fd_pr__cap_mim_m3_1 w=19.47 l=19.47
xcb0 n0 p0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xs01a n1 n0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xs01b n1 n0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb1 n1 p1 sky130_fd_pr__cap_mim_m3_1 w=22.56 l=22.56
xs12a vdac n1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xs12b vdac n1 sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb2 vdac p2 sky130_fd_pr__cap_mim_m3_1 w=22.5 l=22.5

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

* bottom plates and wires
cw_n0 n0 vss 20f
cw_n1 n1 vss 20f
cw_vdac vdac vss 10f
cw_p0 p0 vss 20f
cw_p1 p1 vss 20f
cw_p2 p2 vss 20f
.ends c2c_dac
