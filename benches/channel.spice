* iseline-column channel top level
.include benches/sequencer.spice
.include benches/column.spice
.include benches/references.spice

.subckt channel vref0 vref1 vref2 vref3 vref4 ibias enable pclk hsync vsync rst_n code0 code1 code2 code3
+ vbp0 vbp1 vbp2 vbp3 mode colour0 colour1 electrode pol set_red set_green set_blue vdda vddp vddl vss field=0

xseq pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3 mode colour0 colour1
+ sel0_l sel1_l sel2_l sel3_l b0_l b1_l b2_l rst_l fbrep_l fbsen_l pre_l wr_l rd_l xf_l sink_l pol
+ set_red set_green set_blue light_red light_green light_blue vddl_sequencer vss sequencer

xbias ibias enable sel0_l sel1_l sel2_l sel3_l b0_l b1_l b2_l rst_l fbrep_l fbsen_l pre_l wr_l rd_l xf_l sink_l
+ sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b b0 b1 b2 b0_b b1_b b2_b rst rst_b
+ fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b wr wr_b rd rd_b xf xf_b nsink nsink_g
+ ibn_bias ibp vsink vdda_shared vdda_code vddp_row vddl_shifters vss bias_level_shift

xsel vref0 vref1 vref2 vref3 vref4 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b vlo vhi vdda_selector vss segment_selector
xdac vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda_dac vss c2c_dac
xamp vdac sense write fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda_amplifier vss column_amp
xcol write sense electrode wr wr_b rd rd_b xf xf_b nsink nsink_g vddp_column vss column field={field}

* supply probes: the current that each block draws reads positive. The bias cell's code-bit gates
* (vdda_code) and its ibn leg are the strip's, the rest of its vdda is shared; its vddp is the
* row-driver slice and the sink-bias generator; the column's vddp is the pixels'
vprobe_selector vdda vdda_selector 0
vprobe_dac vdda vdda_dac 0
vprobe_amplifier vdda vdda_amplifier 0
vprobe_code vdda vdda_code 0
vprobe_shared vdda vdda_shared 0
vprobe_bias_leg ibn_bias ibn 0
vprobe_row vddp vddp_row 0
vprobe_column vddp vddp_column 0
vprobe_shifters vddl vddl_shifters 0
vprobe_sequencer vddl vddl_sequencer 0

* estimated routing between the blocks, 16 phase lines of about 300 um
cw_sel0 sel0 vss 30f
cw_sel1 sel1 vss 30f
cw_sel2 sel2 vss 30f
cw_sel3 sel3 vss 30f
cw_sel0b sel0_b vss 30f
cw_sel1b sel1_b vss 30f
cw_sel2b sel2_b vss 30f
cw_sel3b sel3_b vss 30f
cw_b0 b0 vss 30f
cw_b1 b1 vss 30f
cw_b2 b2 vss 30f
cw_b0b b0_b vss 30f
cw_b1b b1_b vss 30f
cw_b2b b2_b vss 30f
cw_rst rst vss 30f
cw_rstb rst_b vss 30f
cw_fbrep fb_rep vss 20f
cw_fbrepb fb_rep_b vss 20f
cw_fbsen fb_sen vss 20f
cw_fbsenb fb_sen_b vss 20f
cw_pre pre vss 20f
cw_bias_n ibn vss 20f
cw_bias_p ibp vss 20f
cw_vsink vsink vss 20f
.ends channel
