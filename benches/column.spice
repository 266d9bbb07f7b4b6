* column: 239 pixel loads in eight segments with column wire and rail RC, the live pixel at the far end

* estimates from the drawn 2 x 2 tile: a 20 um pitch, so a segment of 30 pixels is 600 um, and the wire
* capacitance a pixel from the extracted pixel (signoff extract), times the pixels that a line crosses.
* metal sheets 125 mohm/sq (metal1, metal2) and 47 mohm/sq (metal4)

* write and sense lines, metal2 0.3 um wide, 6.2 and 6.4 fF a pixel. 1.72 fF of it lies between the two
* lines in the extracted pixel, a path from the amplifier's output to its inverting input that bypasses
* the follower, so a segment's share of it sits between the lines and the rest to vss
.param column_segment_r = 250
.param column_segment_c = 190f
.param column_write_sense_c = {30 * 1.72f}
.param column_line_ground_c = {column_segment_c - column_write_sense_c}
* vddp on a metal2 strap 1.85 um wide, 83 fF a pixel, most of it the deep n-well's junction to the
* substrate; vss on the metal4 plane, 10.6 um wide along the column, beside the 7 um metal2 shield
.param column_vddp_r = 40.5
.param column_vss_r = 2.1
.param column_vddp_c = 2.49p
* live row lines, metal1 0.28 um wide over 320 pixels (6.4 mm), 6.0 to 6.2 fF a pixel
.param column_row_r = 2.86k
.param column_row_c = 1.94p
* the rest of a pixel's nsink besides the row wire above, mostly the gate of a sink in saturation, as the
* column_cap bench measures it on the extracted pixel (9.0 fF in all)
.param column_sink_gate_c = 2.93f
* this column's share of each global line: xf and xf_b 6.5 fF a pixel over 240 pixels. nsink_g stands for
* the other rows' nsink lines as well, each the 9.0 fF of a pixel's nsink less the load's own sink gate
* (5.1 fF over 239 rows), besides its own line (4.7 fF a pixel)
.param column_global_c = 1.56p
.param column_sink_line_c = 1.12p
.param column_global_sink_c = {1.22p + column_sink_line_c}

.include benches/pixel_load.spice

.subckt column write sense electrode wr wr_b rd rd_b xf xf_b nsink nsink_g vddp vss field=0

* segment 1
rw_write_1 write write_1 {column_segment_r}
cw_write_1 write_1 vss_1 {column_line_ground_c}
rw_sense_1 sense sense_1 {column_segment_r}
cw_sense_1 sense_1 vss_1 {column_line_ground_c}
cw_write_sense_1 write_1 sense_1 {column_write_sense_c}
rw_vddp_1 vddp vddp_1 {column_vddp_r}
rw_vss_1 vss vss_1 {column_vss_r}
cw_vddp_1 vddp_1 vss_1 {column_vddp_c}
xload_1 write_1 sense_1 wr xf xf_b nsink_g vddp_1 vss_1 pixel_load n=30 field={field}

* segment 2
rw_write_2 write_1 write_2 {column_segment_r}
cw_write_2 write_2 vss_2 {column_line_ground_c}
rw_sense_2 sense_1 sense_2 {column_segment_r}
cw_sense_2 sense_2 vss_2 {column_line_ground_c}
cw_write_sense_2 write_2 sense_2 {column_write_sense_c}
rw_vddp_2 vddp_1 vddp_2 {column_vddp_r}
rw_vss_2 vss_1 vss_2 {column_vss_r}
cw_vddp_2 vddp_2 vss_2 {column_vddp_c}
xload_2 write_2 sense_2 wr xf xf_b nsink_g vddp_2 vss_2 pixel_load n=30 field={field}

* segment 3
rw_write_3 write_2 write_3 {column_segment_r}
cw_write_3 write_3 vss_3 {column_line_ground_c}
rw_sense_3 sense_2 sense_3 {column_segment_r}
cw_sense_3 sense_3 vss_3 {column_line_ground_c}
cw_write_sense_3 write_3 sense_3 {column_write_sense_c}
rw_vddp_3 vddp_2 vddp_3 {column_vddp_r}
rw_vss_3 vss_2 vss_3 {column_vss_r}
cw_vddp_3 vddp_3 vss_3 {column_vddp_c}
xload_3 write_3 sense_3 wr xf xf_b nsink_g vddp_3 vss_3 pixel_load n=30 field={field}

* segment 4
rw_write_4 write_3 write_4 {column_segment_r}
cw_write_4 write_4 vss_4 {column_line_ground_c}
rw_sense_4 sense_3 sense_4 {column_segment_r}
cw_sense_4 sense_4 vss_4 {column_line_ground_c}
cw_write_sense_4 write_4 sense_4 {column_write_sense_c}
rw_vddp_4 vddp_3 vddp_4 {column_vddp_r}
rw_vss_4 vss_3 vss_4 {column_vss_r}
cw_vddp_4 vddp_4 vss_4 {column_vddp_c}
xload_4 write_4 sense_4 wr xf xf_b nsink_g vddp_4 vss_4 pixel_load n=30 field={field}

* segment 5
rw_write_5 write_4 write_5 {column_segment_r}
cw_write_5 write_5 vss_5 {column_line_ground_c}
rw_sense_5 sense_4 sense_5 {column_segment_r}
cw_sense_5 sense_5 vss_5 {column_line_ground_c}
cw_write_sense_5 write_5 sense_5 {column_write_sense_c}
rw_vddp_5 vddp_4 vddp_5 {column_vddp_r}
rw_vss_5 vss_4 vss_5 {column_vss_r}
cw_vddp_5 vddp_5 vss_5 {column_vddp_c}
xload_5 write_5 sense_5 wr xf xf_b nsink_g vddp_5 vss_5 pixel_load n=30 field={field}

* segment 6
rw_write_6 write_5 write_6 {column_segment_r}
cw_write_6 write_6 vss_6 {column_line_ground_c}
rw_sense_6 sense_5 sense_6 {column_segment_r}
cw_sense_6 sense_6 vss_6 {column_line_ground_c}
cw_write_sense_6 write_6 sense_6 {column_write_sense_c}
rw_vddp_6 vddp_5 vddp_6 {column_vddp_r}
rw_vss_6 vss_5 vss_6 {column_vss_r}
cw_vddp_6 vddp_6 vss_6 {column_vddp_c}
xload_6 write_6 sense_6 wr xf xf_b nsink_g vddp_6 vss_6 pixel_load n=30 field={field}

* segment 7
rw_write_7 write_6 write_7 {column_segment_r}
cw_write_7 write_7 vss_7 {column_line_ground_c}
rw_sense_7 sense_6 sense_7 {column_segment_r}
cw_sense_7 sense_7 vss_7 {column_line_ground_c}
cw_write_sense_7 write_7 sense_7 {column_write_sense_c}
rw_vddp_7 vddp_6 vddp_7 {column_vddp_r}
rw_vss_7 vss_6 vss_7 {column_vss_r}
cw_vddp_7 vddp_7 vss_7 {column_vddp_c}
xload_7 write_7 sense_7 wr xf xf_b nsink_g vddp_7 vss_7 pixel_load n=30 field={field}

* segment 8
rw_write_8 write_7 write_8 {column_segment_r}
cw_write_8 write_8 vss_8 {column_line_ground_c}
rw_sense_8 sense_7 sense_8 {column_segment_r}
cw_sense_8 sense_8 vss_8 {column_line_ground_c}
cw_write_sense_8 write_8 sense_8 {column_write_sense_c}
rw_vddp_8 vddp_7 vddp_8 {column_vddp_r}
rw_vss_8 vss_7 vss_8 {column_vss_r}
cw_vddp_8 vddp_8 vss_8 {column_vddp_c}
xload_8 write_8 sense_8 wr xf xf_b nsink_g vddp_8 vss_8 pixel_load n=29 field={field}

* live pixel
* probe of the follower's drain current
vfollow vddp_8 vddp_live 0
xpixel write_8 sense_8 electrode wr_far wr_b_far rd_far rd_b_far xf xf_b nsink_far vddp_live vss_8 pixel

* live row lines, 160 pixels of gate load at the driver end and 159 at the far end
* each lumped switch is one device of 160 (or 159) fingers, binned by one finger's width (the option in
* pixel_load); a finger is 0.42001 um because 0.42 um times the count, divided back, rounds below the
* smallest bin of the kit's models
* the other pixels' switches in the row connect to their own C1 and follower sources, given here as two nodes
* held near mid level by long-channel diode stacks, so their channel charge is that of pixels and draws no
* dc current. row_fs holds 319 times the 16 fF of an extracted pixel's fs (wire and p-well)
xrow_c1 row_c1 vss sky130_fd_pr__cap_mim_m3_1 w={319*6.75-0.15} l=18
xrow_hold_p1 vddp row_hold_p row_hold_p vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_hold_p2 row_hold_p row_c1 row_c1 vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_hold_n2 row_c1 row_c1 row_hold_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_hold_n1 row_hold_n row_hold_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_fs row_fs vss sky130_fd_pr__cap_mim_m3_1 w=258 l=10
xrow_fs_p1 vddp row_fs_p1 row_fs_p1 vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_fs_p2 row_fs_p1 row_fs_p2 row_fs_p2 vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_fs_p3 row_fs_p2 row_fs row_fs vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_fs_n2 row_fs row_fs row_fs_n vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrow_fs_n1 row_fs_n row_fs_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

xrow_wr_near row_c1 wr row_c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=67.2016 l=0.5 nf=160 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_wr_far row_c1 wr_far row_c1 vss sky130_fd_pr__nfet_g5v0d10v5 w=66.7816 l=0.5 nf=159 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_wr wr wr_far {column_row_r}
cw_wr_near wr vss {column_row_c/2}
cw_wr_far wr_far vss_8 {column_row_c/2}

xrow_wr_b_near row_c1 wr_b row_c1 vddp sky130_fd_pr__pfet_g5v0d10v5 w=67.2016 l=0.5 nf=160 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_wr_b_far row_c1 wr_b_far row_c1 vddp sky130_fd_pr__pfet_g5v0d10v5 w=66.7816 l=0.5 nf=159 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_wr_b wr_b wr_b_far {column_row_r}
cw_wr_b_near wr_b vss {column_row_c/2}
cw_wr_b_far wr_b_far vss_8 {column_row_c/2}

xrow_rd_near row_fs rd row_fs vss sky130_fd_pr__nfet_g5v0d10v5 w=67.2016 l=0.5 nf=160 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_rd_far row_fs rd_far row_fs vss sky130_fd_pr__nfet_g5v0d10v5 w=66.7816 l=0.5 nf=159 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_rd rd rd_far {column_row_r}
cw_rd_near rd vss {column_row_c/2}
cw_rd_far rd_far vss_8 {column_row_c/2}

xrow_rd_b_near row_fs rd_b row_fs vddp sky130_fd_pr__pfet_g5v0d10v5 w=67.2016 l=0.5 nf=160 ad=19.4880 as=19.4880 pd=227.20 ps=227.20
xrow_rd_b_far row_fs rd_b_far row_fs vddp sky130_fd_pr__pfet_g5v0d10v5 w=66.7816 l=0.5 nf=159 ad=19.3662 as=19.3662 pd=225.78 ps=225.78
rw_rd_b rd_b rd_b_far {column_row_r}
cw_rd_b_near rd_b vss {column_row_c/2}
cw_rd_b_far rd_b_far vss_8 {column_row_c/2}

* the other sinks of the row are in saturation and would draw current as devices, so they are capacitance
rw_nsink nsink nsink_far {column_row_r}
cw_nsink_near nsink vss {column_row_c/2+160*column_sink_gate_c}
cw_nsink_far nsink_far vss_8 {column_row_c/2+159*column_sink_gate_c}

* global lines
cw_xf xf vss {column_global_c}
cw_xf_b xf_b vss {column_global_c}
cw_nsink_g nsink_g vss {column_global_sink_c}

.ends column
