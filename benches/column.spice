* column: 239 pixel loads in eight segments with column wire and rail RC, the live pixel at the far end

* write and sense lines are metal2 0.5 um wide, 480 um a segment: 120 ohm and 96 fF
* vddp is a metal3 strap 3 um wide (7.5 ohm a segment), vss the metal4 light shield (1.6 ohm a segment)
* row lines are metal1 0.3 um wide over 320 pixels (2.1 kohm, 1 pF), pi model with the live pixel at the far end

.include benches/pixel_load.spice

.subckt column write sense electrode wr wr_b rd rd_b xf xf_b nsink nsink_g vddp vss

* segment 1
rw_write_1 write write_1 120
cw_write_1 write_1 vss_1 96f
rw_sense_1 sense sense_1 120
cw_sense_1 sense_1 vss_1 96f
rw_vddp_1 vddp vddp_1 7.5
rw_vss_1 vss vss_1 1.6
cw_vddp_1 vddp_1 vss_1 96f
xload_1 write_1 sense_1 xf xf_b nsink_g vddp_1 vss_1 pixel_load n=30

* segment 2
rw_write_2 write_1 write_2 120
cw_write_2 write_2 vss_2 96f
rw_sense_2 sense_1 sense_2 120
cw_sense_2 sense_2 vss_2 96f
rw_vddp_2 vddp_1 vddp_2 7.5
rw_vss_2 vss_1 vss_2 1.6
cw_vddp_2 vddp_2 vss_2 96f
xload_2 write_2 sense_2 xf xf_b nsink_g vddp_2 vss_2 pixel_load n=30

* segment 3
rw_write_3 write_2 write_3 120
cw_write_3 write_3 vss_3 96f
rw_sense_3 sense_2 sense_3 120
cw_sense_3 sense_3 vss_3 96f
rw_vddp_3 vddp_2 vddp_3 7.5
rw_vss_3 vss_2 vss_3 1.6
cw_vddp_3 vddp_3 vss_3 96f
xload_3 write_3 sense_3 xf xf_b nsink_g vddp_3 vss_3 pixel_load n=30

* segment 4
rw_write_4 write_3 write_4 120
cw_write_4 write_4 vss_4 96f
rw_sense_4 sense_3 sense_4 120
cw_sense_4 sense_4 vss_4 96f
rw_vddp_4 vddp_3 vddp_4 7.5
rw_vss_4 vss_3 vss_4 1.6
cw_vddp_4 vddp_4 vss_4 96f
xload_4 write_4 sense_4 xf xf_b nsink_g vddp_4 vss_4 pixel_load n=30

* segment 5
rw_write_5 write_4 write_5 120
cw_write_5 write_5 vss_5 96f
rw_sense_5 sense_4 sense_5 120
cw_sense_5 sense_5 vss_5 96f
rw_vddp_5 vddp_4 vddp_5 7.5
rw_vss_5 vss_4 vss_5 1.6
cw_vddp_5 vddp_5 vss_5 96f
xload_5 write_5 sense_5 xf xf_b nsink_g vddp_5 vss_5 pixel_load n=30

* segment 6
rw_write_6 write_5 write_6 120
cw_write_6 write_6 vss_6 96f
rw_sense_6 sense_5 sense_6 120
cw_sense_6 sense_6 vss_6 96f
rw_vddp_6 vddp_5 vddp_6 7.5
rw_vss_6 vss_5 vss_6 1.6
cw_vddp_6 vddp_6 vss_6 96f
xload_6 write_6 sense_6 xf xf_b nsink_g vddp_6 vss_6 pixel_load n=30

* segment 7
rw_write_7 write_6 write_7 120
cw_write_7 write_7 vss_7 96f
rw_sense_7 sense_6 sense_7 120
cw_sense_7 sense_7 vss_7 96f
rw_vddp_7 vddp_6 vddp_7 7.5
rw_vss_7 vss_6 vss_7 1.6
cw_vddp_7 vddp_7 vss_7 96f
xload_7 write_7 sense_7 xf xf_b nsink_g vddp_7 vss_7 pixel_load n=30

* segment 8
rw_write_8 write_7 write_8 120
cw_write_8 write_8 vss_8 96f
rw_sense_8 sense_7 sense_8 120
cw_sense_8 sense_8 vss_8 96f
rw_vddp_8 vddp_7 vddp_8 7.5
rw_vss_8 vss_7 vss_8 1.6
cw_vddp_8 vddp_8 vss_8 96f
xload_8 write_8 sense_8 xf xf_b nsink_g vddp_8 vss_8 pixel_load n=29

* live pixel
* probe of the follower's drain current
vfollow vddp_8 vddp_live 0
xpixel write_8 sense_8 electrode wr_far wr_b_far rd_far rd_b_far xf xf_b nsink_far vddp_live vss_8 pixel

* live row lines, 160 pixels of gate load at the driver end and 159 at the far end
xrow_wr_near vss wr vss vss sky130_fd_pr__nfet_g5v0d10v5 w=67.20 l=0.5 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_wr_far vss wr_far vss vss sky130_fd_pr__nfet_g5v0d10v5 w=66.78 l=0.5 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_wr wr wr_far 2.1k
cw_wr_near wr vss 510f
cw_wr_far wr_far vss_8 510f

xrow_wr_b_near vddp wr_b vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=67.20 l=0.5 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_wr_b_far vddp wr_b_far vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=66.78 l=0.5 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_wr_b wr_b wr_b_far 2.1k
cw_wr_b_near wr_b vss 510f
cw_wr_b_far wr_b_far vss_8 510f

xrow_rd_near vss rd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=67.20 l=0.5 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_rd_far vss rd_far vss vss sky130_fd_pr__nfet_g5v0d10v5 w=66.78 l=0.5 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_rd rd rd_far 2.1k
cw_rd_near rd vss 510f
cw_rd_far rd_far vss_8 510f

xrow_rd_b_near vddp rd_b vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=67.20 l=0.5 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_rd_b_far vddp rd_b_far vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=66.78 l=0.5 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_rd_b rd_b rd_b_far 2.1k
cw_rd_b_near rd_b vss 510f
cw_rd_b_far rd_b_far vss_8 510f

* the other sinks of the row are in saturation, so their gate load is given as capacitance
rw_nsink nsink nsink_far 2.1k
cw_nsink_near nsink vss {510f+160*3.7f}
cw_nsink_far nsink_far vss_8 {510f+159*3.7f}

* global lines, this column's share of wire
cw_xf xf vss 768f
cw_xf_b xf_b vss 768f
cw_nsink_g nsink_g vss 768f

.ends column
