* pixel: write TG, frame buffer C1, follower in its own p-well, sink, sense and transfer TGs, electrode C2

.subckt pixel write sense electrode wr wr_b rd rd_b xf xf_b nsink vddp vss

* write TG, minimum size to keep its charge on C1 small
xwn write wr c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xwp write wr_b c1 vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* frame buffer, 6.6 x 18 um, the most that two MIMs leave at a 20 um pitch
* top plate on vss, because the metal4 over the top plate faces the electrode and c1 floats until transfer
xc1 vss c1 sky130_fd_pr__cap_mim_m3_1 w=6.6 l=18

* follower, W/L 20 so it stays near weak inversion at 0.5 uA
xfol vddp c1 fs fs sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58

* sink, long channel for an overdrive of about 0.3 V at 0.5 uA
xsink fs nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* sense TG
xrn fs rd sense vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrp fs rd_b sense vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* transfer TG with dummies on the electrode side, driven by the opposite phase
* below about 1 V the pmos half is off and the nmos channel charge alone lands on C2, so each half has a
* dummy of the smallest size that takes up its charge. the electrode side gets about three quarters of
* the switch's charge, so the switch is 0.56 um wide against the dummy's 0.42 (pixel_steps bench).
xtn fs xf electrode vss sky130_fd_pr__nfet_g5v0d10v5 w=0.56 l=0.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xtp fs xf_b electrode vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.56 l=0.5 ad=0.1624 as=0.1624 pd=1.7 ps=1.7
xtdn electrode xf_b electrode vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtdp electrode xf electrode vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* electrode store, top plate on the electrode and bottom plate on vss, so that the column lines that pass
* under it see vss
xc2 electrode vss sky130_fd_pr__cap_mim_m3_1 w=6.6 l=18

.ends pixel
