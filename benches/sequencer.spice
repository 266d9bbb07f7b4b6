* sequencer in icarus through d_cosim, with kit buffers at vddl on every output
.include build/sc_hd.spice

.subckt sequencer_cosim pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3 mode colour0 colour1
+ sel0 sel1 sel2 sel3 b0 b1 b2 rst fb_rep fb_sen pre wr rd xf sink pol set_red set_green set_blue
+ light_red light_green light_blue vddl vss

* pclk arrives as a logic-level clock; an analog 16 MHz edge pair every 62.5 ns made the
* whole-channel transient 4.5 times slower
* inputs, threshold at half of vddl
ain [%vd(hsync vss) %vd(vsync vss) %vd(rst_n vss) %vd(code0 vss) %vd(code1 vss)
+ %vd(code2 vss) %vd(code3 vss) %vd(vbp0 vss) %vd(vbp1 vss) %vd(vbp2 vss) %vd(vbp3 vss)
+ %vd(mode vss) %vd(colour0 vss) %vd(colour1 vss)]
+ [d_hsync d_vsync d_rst_n d_code0 d_code1 d_code2 d_code3 d_vbp0 d_vbp1 d_vbp2 d_vbp3 d_mode d_colour0 d_colour1]
+ seq_in
.model seq_in adc_bridge in_low={vddl/2} in_high={vddl/2}

* the light delay is tied to zero lines, since no analog bench looks at the light enables' timing
aldelay [%vd(vss vss)] [d_zero] seq_in

* logic, vectors listed msb first
acore [d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_zero d_colour1 d_colour0 d_mode
+ d_vbp3 d_vbp2 d_vbp1 d_vbp0 d_code3 d_code2 d_code1 d_code0 d_rst_n d_vsync d_hsync pclk]
+ [d_light_blue d_light_green d_light_red d_set_blue d_set_green d_set_red
+ d_pol d_sink d_xf d_rd d_wr d_pre d_fb_sen d_fb_rep d_rst d_b2 d_b1 d_b0 d_sel3 d_sel2 d_sel1 d_sel0]
+ seq_logic
.include build/sequencer_model.spice

* outputs at vddl into the kit buffers
aout [d_sel0 d_sel1 d_sel2 d_sel3 d_b0 d_b1 d_b2 d_rst d_fb_rep d_fb_sen d_pre d_wr d_rd d_xf d_sink d_pol
+ d_set_red d_set_green d_set_blue d_light_red d_light_green d_light_blue]
+ [%vd(q_sel0 vss) %vd(q_sel1 vss) %vd(q_sel2 vss) %vd(q_sel3 vss) %vd(q_b0 vss) %vd(q_b1 vss) %vd(q_b2 vss)
+ %vd(q_rst vss) %vd(q_fb_rep vss) %vd(q_fb_sen vss) %vd(q_pre vss) %vd(q_wr vss) %vd(q_rd vss) %vd(q_xf vss)
+ %vd(q_sink vss) %vd(q_pol vss) %vd(q_set_red vss) %vd(q_set_green vss) %vd(q_set_blue vss)
+ %vd(q_light_red vss) %vd(q_light_green vss) %vd(q_light_blue vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n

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
.ends sequencer_cosim
