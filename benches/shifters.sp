bias_level_shift block bench: delays, tg half skew, row edges, idle and mirror currents, enable and interlock

.include cells/bias_level_shift.spice
.include build/sc_hd.spice

* supplies, vddp on its own source so the row slice can be told apart
vvdda vdda 0 {vdd}
vvddp vddp 0 {vdd}
vvddl vddl 0 {vddl}
vvss vss 0 0
vamp vamp 0 {vdd}

* 1 uA reference and a 5 V enable with a real edge
iibias 0 ibias 1u
venable enable_s 0 pwl(0 0 3u 0 3.005u {vdd})
renable enable_s enable 1k

* 1.8 V phases through kit buffers
vsel0 sel0_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rsel0 sel0_s sel0_d 100
xbsel0 sel0_d vss vss vddl vddl sel0_l sky130_fd_sc_hd__buf_2
vsel1 sel1_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rsel1 sel1_s sel1_d 100
xbsel1 sel1_d vss vss vddl vddl sel1_l sky130_fd_sc_hd__buf_2
vsel2 sel2_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rsel2 sel2_s sel2_d 100
xbsel2 sel2_d vss vss vddl vddl sel2_l sky130_fd_sc_hd__buf_2
vsel3 sel3_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rsel3 sel3_s sel3_d 100
xbsel3 sel3_d vss vss vddl vddl sel3_l sky130_fd_sc_hd__buf_2
vb0 b0_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rb0 b0_s b0_d 100
xbb0 b0_d vss vss vddl vddl b0_l sky130_fd_sc_hd__buf_2
vb1 b1_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rb1 b1_s b1_d 100
xbb1 b1_d vss vss vddl vddl b1_l sky130_fd_sc_hd__buf_2
vb2 b2_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rb2 b2_s b2_d 100
xbb2 b2_d vss vss vddl vddl b2_l sky130_fd_sc_hd__buf_2
vrst rst_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rrst rst_s rst_d 100
xbrst rst_d vss vss vddl vddl rst_l sky130_fd_sc_hd__buf_2
vfbrep fbrep_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rfbrep fbrep_s fbrep_d 100
xbfbrep fbrep_d vss vss vddl vddl fbrep_l sky130_fd_sc_hd__buf_2
vfbsen fbsen_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 10.5u 0 10.501u {vddl} 13u {vddl} 13.001u 0)
rfbsen fbsen_s fbsen_d 100
xbfbsen fbsen_d vss vss vddl vddl fbsen_l sky130_fd_sc_hd__buf_2
vpre pre_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0 11u 0 11.001u {vddl} 12u {vddl} 12.001u 0)
rpre pre_s pre_d 100
xbpre pre_d vss vss vddl vddl pre_l sky130_fd_sc_hd__buf_2
vwr wr_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rwr wr_s wr_d 100
xbwr wr_d vss vss vddl vddl wr_l sky130_fd_sc_hd__buf_2
vrd rd_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 10u 0 10.001u {vddl} 13.5u {vddl} 13.501u 0)
rrd rd_s rd_d 100
xbrd rd_d vss vss vddl vddl rd_l sky130_fd_sc_hd__buf_2
vxf xf_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rxf xf_s xf_d 100
xbxf xf_d vss vss vddl vddl xf_l sky130_fd_sc_hd__buf_2
vsink sink_s 0 pwl(0u 0 1u 0 1.001u {vddl} 2u {vddl} 2.001u 0 5u 0 5.001u {vddl} 8u {vddl} 8.001u 0)
rsink sink_s sink_d 100
xbsink sink_d vss vss vddl vddl sink_l sky130_fd_sc_hd__buf_2

xdut ibias enable sel0_l sel1_l sel2_l sel3_l b0_l b1_l b2_l rst_l fbrep_l fbsen_l pre_l wr_l rd_l xf_l sink_l
+ sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b b0 b1 b2 b0_b b1_b b2_b rst rst_b
+ fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b wr wr_b rd rd_b xf xf_b nsink nsink_g ibn ibp vsink vdda vdda vddp vddl vss
+ bias_level_shift

* row lines
cl_wr wr vss 1p
cl_wr_b wr_b vss 1p
cl_rd rd vss 1p
cl_rd_b rd_b vss 1p
cl_xf xf vss 1p
cl_xf_b xf_b vss 1p

* tg gates of the selector, dac, amplifier and pre-discharge
cl_sel0 sel0 vss 50f
cl_sel1 sel1 vss 50f
cl_sel2 sel2 vss 50f
cl_sel3 sel3 vss 50f
cl_sel0_b sel0_b vss 50f
cl_sel1_b sel1_b vss 50f
cl_sel2_b sel2_b vss 50f
cl_sel3_b sel3_b vss 50f
cl_rst rst vss 50f
cl_rst_b rst_b vss 50f
cl_fb_rep fb_rep vss 50f
cl_fb_rep_b fb_rep_b vss 50f
cl_fb_sen fb_sen vss 50f
cl_fb_sen_b fb_sen_b vss 50f
cl_pre pre vss 50f
cl_en en vss 50f
cl_en_b en_b vss 50f
cl_b0 b0 vss 100f
cl_b1 b1 vss 100f
cl_b2 b2 vss 100f
cl_b0_b b0_b vss 100f
cl_b1_b b1_b vss 100f
cl_b2_b b2_b vss 100f

* sink gates: the live pixel, and the other 239 rows
cl_nsink nsink vss 50f
cl_nsink_g nsink_g vss 1p

* amplifier bias terminations, with ammeters
vmibn ibn ibn_t 0
xtbn ibn_t ibn_t vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
vmibp ibp_t ibp 0
xtbp ibp_t ibp_t vamp vamp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
save v(sel0) v(sel0_b) v(sel3) v(sel3_b) v(b0) v(b0_b) v(b2) v(b2_b) v(rst) v(rst_b) v(fb_rep) v(fb_rep_b) v(fb_sen) v(fb_sen_b) v(pre) v(en) v(en_b) v(wr) v(wr_b) v(rd) v(rd_b) v(xf) v(xf_b) v(nsink) v(nsink_g) v(vsink) v(xdut.vsink_row) v(sel0_l) v(sel3_l) v(b0_l) v(b2_l) v(rst_l) v(fbrep_l) v(fbsen_l) v(pre_l) v(wr_l) v(rd_l) v(xf_l) v(sink_l) v(enable)
save i(vvdda) i(vvddp) i(vvddl) i(vmibn) i(vmibp)
tran 1n 20u
wrdata shifters.dat v(sel0) v(sel0_b) v(sel3) v(sel3_b) v(b0) v(b0_b) v(b2) v(b2_b) v(rst) v(rst_b) v(fb_rep) v(fb_rep_b) v(fb_sen) v(fb_sen_b) v(pre) v(en) v(en_b) v(wr) v(wr_b) v(rd) v(rd_b) v(xf) v(xf_b) v(nsink) v(nsink_g) v(vsink) v(xdut.vsink_row) v(sel0_l) v(sel3_l) v(b0_l) v(b2_l) v(rst_l) v(fbrep_l) v(fbsen_l) v(pre_l) v(wr_l) v(rd_l) v(xf_l) v(sink_l) v(enable) i(vvdda) i(vvddp) i(vvddl) i(vmibn) i(vmibp)
.endc
.end
