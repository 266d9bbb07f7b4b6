* sequencer: its logic (sequencer_core) and kit buffers at vddl on every output
.include build/sc_hd.spice

.subckt sequencer pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3 mode colour0 colour1
+ sel0 sel1 sel2 sel3 b0 b1 b2 rst fb_rep fb_sen pre wr rd xf sink pol set_red set_green set_blue
+ light_red light_green light_blue vddl vss

xcore pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3 mode colour0 colour1
+ q_sel0 q_sel1 q_sel2 q_sel3 q_b0 q_b1 q_b2 q_rst q_fb_rep q_fb_sen q_pre q_wr q_rd q_xf q_sink q_pol
+ q_set_red q_set_green q_set_blue q_light_red q_light_green q_light_blue vss sequencer_core

xbsel0 q_sel0 vss vss vddl vddl sel0 sky130_fd_sc_hd__buf_2
xbsel1 q_sel1 vss vss vddl vddl sel1 sky130_fd_sc_hd__buf_2
xbsel2 q_sel2 vss vss vddl vddl sel2 sky130_fd_sc_hd__buf_2
xbsel3 q_sel3 vss vss vddl vddl sel3 sky130_fd_sc_hd__buf_2
xbb0 q_b0 vss vss vddl vddl b0 sky130_fd_sc_hd__buf_2
xbb1 q_b1 vss vss vddl vddl b1 sky130_fd_sc_hd__buf_2
xbb2 q_b2 vss vss vddl vddl b2 sky130_fd_sc_hd__buf_2
xbrst q_rst vss vss vddl vddl rst sky130_fd_sc_hd__buf_2
xbfb_rep q_fb_rep vss vss vddl vddl fb_rep sky130_fd_sc_hd__buf_2
xbfb_sen q_fb_sen vss vss vddl vddl fb_sen sky130_fd_sc_hd__buf_2
xbpre q_pre vss vss vddl vddl pre sky130_fd_sc_hd__buf_2
xbwr q_wr vss vss vddl vddl wr sky130_fd_sc_hd__buf_2
xbrd q_rd vss vss vddl vddl rd sky130_fd_sc_hd__buf_2
xbxf q_xf vss vss vddl vddl xf sky130_fd_sc_hd__buf_2
xbsink q_sink vss vss vddl vddl sink sky130_fd_sc_hd__buf_2
xbpol q_pol vss vss vddl vddl pol sky130_fd_sc_hd__buf_2
xbset_red q_set_red vss vss vddl vddl set_red sky130_fd_sc_hd__buf_2
xbset_green q_set_green vss vss vddl vddl set_green sky130_fd_sc_hd__buf_2
xbset_blue q_set_blue vss vss vddl vddl set_blue sky130_fd_sc_hd__buf_2
xblight_red q_light_red vss vss vddl vddl light_red sky130_fd_sc_hd__buf_2
xblight_green q_light_green vss vss vddl vddl light_green sky130_fd_sc_hd__buf_2
xblight_blue q_light_blue vss vss vddl vddl light_blue sky130_fd_sc_hd__buf_2
.ends sequencer
