* pixel_load: n unselected pixels as one instance, every width, junction area and capacitor area scaled by n

* each MOS of n pixels is one device of n fingers, and the models are binned by the width of one finger,
* so that the n fingers load the lines as n pixels do; binned by the total width, the 5 V PMOS moved
* the gate capacitance of the xf_b line by 10 % (column_cap bench)
.option wnflag=1

* the flat field's write switch, on while wr is high
.model field_write sw vt=2.25 vh=0.25 ron=1k roff=1e13

.subckt pixel_load write sense wr xf xf_b nsink vddp vss n=1 field=0

* off write TGs
xwn write vss c1 vss sky130_fd_pr__nfet_g5v0d10v5 w={n*0.42} l=0.5 nf={n} ad={n*0.1218} as={n*0.1218} pd={n*1.42} ps={n*1.42}
xwp write vddp c1 vddp sky130_fd_pr__pfet_g5v0d10v5 w={n*0.42} l=0.5 nf={n} ad={n*0.1218} as={n*0.1218} pd={n*1.42} ps={n*1.42}

* held frame buffers
* the kit grows each side of a MIM by 0.15 um, so w is chosen for n times the area of one 6.6 x 18 cap
xc1 vss c1 sky130_fd_pr__cap_mim_m3_1 w={n*6.75-0.15} l=18

* a long-channel diode stack holds c1 near mid level, because the real C1 levels are unknown and the
* node must have a dc path. it draws 20 to 200 nA whatever n is.
rhold c1 hold_c1 {1m + field * 1e15}
xhp1 vddp hold_p hold_p vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhp2 hold_p hold_c1 hold_c1 vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn2 hold_c1 hold_c1 hold_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhn1 hold_n hold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* flat field (field=1): the stack is cut off, and c1 takes the write line's level while the live row
* writes and floats from write off, as every row of a flat image is left by its own write
bfield_gate field_gate vss v = {field} * v(wr, vss)
ecopy c1_field vss write vss 1
swrite c1 c1_field field_gate vss field_write

* followers and their p-wells
* the kit's well diodes leave large roundoff currents in ngspice once their anode is off ground, so the
* follower's p-well junction is given as its capacitance at mid bias (15 um2 drawn, 0.33 fF/um2). the deep
* n-well's junction to the substrate is in the column's vddp estimate.
xfol vddp c1 fs fs sky130_fd_pr__nfet_g5v0d10v5 w={n*10} l=0.5 nf={n} ad={n*2.9} as={n*2.9} pd={n*20.58} ps={n*20.58}
cj_pwell fs vddp {n*5f}

* sinks
xsink fs nsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w={n*0.42} l=4 nf={n} ad={n*0.1218} as={n*0.1218} pd={n*1.42} ps={n*1.42}

* off sense TGs
xrn fs vss sense vss sky130_fd_pr__nfet_g5v0d10v5 w={n*0.42} l=0.5 nf={n} ad={n*0.1218} as={n*0.1218} pd={n*1.42} ps={n*1.42}
xrp fs vddp sense vddp sky130_fd_pr__pfet_g5v0d10v5 w={n*0.42} l=0.5 nf={n} ad={n*0.1218} as={n*0.1218} pd={n*1.42} ps={n*1.42}

* transfer TGs, their dummies and electrodes
xtn fs xf electrode vss sky130_fd_pr__nfet_g5v0d10v5 w={n*0.56} l=0.5 nf={n} ad={n*0.1624} as={n*0.1624} pd={n*1.7} ps={n*1.7}
xtp fs xf_b electrode vddp sky130_fd_pr__pfet_g5v0d10v5 w={n*0.56} l=0.5 nf={n} ad={n*0.1624} as={n*0.1624} pd={n*1.7} ps={n*1.7}
xtdn electrode xf_b electrode vss sky130_fd_pr__nfet_g5v0d10v5 w={n*0.42} l=0.5 nf={n} ad={n*0.1218} as={n*0.1218} pd={n*1.42} ps={n*1.42}
xtdp electrode xf electrode vddp sky130_fd_pr__pfet_g5v0d10v5 w={n*0.42} l=0.5 nf={n} ad={n*0.1218} as={n*0.1218} pd={n*1.42} ps={n*1.42}
xc2 electrode vss sky130_fd_pr__cap_mim_m3_1 w={n*6.75-0.15} l=18

* wire loads, the totals of the extracted pixel
cw_c1 c1 vss {n*32.8f}
cw_fs fs vss {n*11.4f}
cw_electrode electrode vss {n*39.4f}

.ends pixel_load
