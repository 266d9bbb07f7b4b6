* the channel's logic alone, for the benches' logic pass (meas/replay.py): the sequencer's core on the
* bench's inputs, with loads on the pins that the bench drives or reads in place of the analog blocks

.include benches/references.spice

.subckt channel vref0 vref1 vref2 vref3 vref4 ibias enable pclk hsync vsync rst_n code0 code1 code2 code3
+ vbp0 vbp1 vbp2 vbp3 mode colour0 colour1 electrode pol set_red set_green set_blue vdda vddp vddl vss field=0

xcore pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3 mode colour0 colour1
+ q_sel0 q_sel1 q_sel2 q_sel3 q_b0 q_b1 q_b2 q_rst q_fb_rep q_fb_sen q_pre q_wr q_rd q_xf q_sink pol
+ set_red set_green set_blue q_light_red q_light_green q_light_blue vss sequencer_core

rbias ibias vss 100k
relectrode electrode vss 1meg
.ends channel
