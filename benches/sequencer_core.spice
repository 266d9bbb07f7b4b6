* sequencer logic: the RTL in icarus through d_cosim, its outputs at vddl. The channel benches run it on
* their own inputs in a logic pass and replay what it drives into the analog pass (meas/replay.py).

.subckt sequencer_core pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3 mode colour0 colour1
+ q_sel0 q_sel1 q_sel2 q_sel3 q_b0 q_b1 q_b2 q_rst q_fb_rep q_fb_sen q_pre q_wr q_rd q_xf q_sink q_pol
+ q_set_red q_set_green q_set_blue q_light_red q_light_green q_light_blue vss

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

* outputs at vddl
aout [d_sel0 d_sel1 d_sel2 d_sel3 d_b0 d_b1 d_b2 d_rst d_fb_rep d_fb_sen d_pre d_wr d_rd d_xf d_sink d_pol
+ d_set_red d_set_green d_set_blue d_light_red d_light_green d_light_blue]
+ [%vd(q_sel0 vss) %vd(q_sel1 vss) %vd(q_sel2 vss) %vd(q_sel3 vss) %vd(q_b0 vss) %vd(q_b1 vss) %vd(q_b2 vss)
+ %vd(q_rst vss) %vd(q_fb_rep vss) %vd(q_fb_sen vss) %vd(q_pre vss) %vd(q_wr vss) %vd(q_rd vss) %vd(q_xf vss)
+ %vd(q_sink vss) %vd(q_pol vss) %vd(q_set_red vss) %vd(q_set_green vss) %vd(q_set_blue vss)
+ %vd(q_light_red vss) %vd(q_light_green vss) %vd(q_light_blue vss)] seq_out
.model seq_out dac_bridge out_low=0 out_high={vddl} t_rise=1n t_fall=1n
.ends sequencer_core

* pixel clock, 16 MHz, a logic-level source into the sequencer; the replay of its outputs needs none
aclock 0 pclk pixel_clock
.model pixel_clock d_osc cntl_array=[-1 1] freq_array=[16e6 16e6] duty_cycle=0.5 init_phase=0 rise_delay=1n fall_delay=1n
