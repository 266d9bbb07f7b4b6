# iseline-column: interfaces fixed for the first cut

Supplies: vdda = {vdd} (4.5 to 5.5 V), vddp = vdda (pixels and row drivers), vddl = {vddl} (1.62 to 1.98 V), vss = 0.
Every MOS is sky130_fd_pr__nfet_g5v0d10v5 / pfet_g5v0d10v5 (L >= 0.5, W >= 0.42), every capacitor sky130_fd_pr__cap_mim_m3_1
(2 fF/um2, each side grows 0.15 um; top plate c0 first, bottom plate c1). Junctions on every MOS: ad = as = 0.29*W, pd = ps = 2*(W+0.29).
No m= and no mult>1 on anything: repeat instances, or scale w and junction areas.
Estimated wire loads are plain C (and R) named cw_* / rw_* inside a cell that is not drawn; a drawn cell has none, and its extraction carries its wiring.

Port orders (exact):
  segment_selector  vref0 vref1 vref2 vref3 vref4 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b vlo vhi vdda vss
  c2c_dac           vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda vss
                    (vdac = vlo + (vhi-vlo)*(b0 + 2*b1 + 4*b2)/8; b0 is the fixed half-LSB section, driven high
                     with the code bits; b1, b2 are code bits 0 and 1)
  column_amp        inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda vss
                    (inp = vdac; out drives the write line; ibn: 1 uA pushed INTO the amp by the bias block
                     (amp terminates it on its own diode NMOS); ibp: 1 uA pulled OUT of the amp (amp terminates
                     it on its own diode PMOS to vdda); vsink: DC gate bias for the replica sink, 0.5 uA sink;
                     en/en_b: 5 V enable, output high impedance and no current when low; pre: 5 V gate of the
                     sense-line pre-discharge NMOS, which sits in the amp, sense to vss)
  pixel             write sense electrode wr wr_b rd rd_b xf xf_b nsink vddp vss
  bias_level_shift  ibias enable sel0_l sel1_l sel2_l sel3_l b0_l b1_l b2_l rst_l fbrep_l fbsen_l pre_l wr_l rd_l xf_l sink_l
                    sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b b0 b1 b2 b0_b b1_b b2_b rst rst_b
                    fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b wr wr_b rd rd_b xf xf_b nsink nsink_g
                    ibn ibp vsink vdda vdda_code vddp vddl vss
                    (vdda_code supplies the 5 V gates of the code bits sel0..3, b1 and b2, which belong to the
                     channel strip; their latches share the common phases' latch supply on vdda; *_l are 1.8 V active-high phases from kit sky130_fd_sc_hd buffers; x/x_b are 0/vdda and
                     vdda/0 when x is asserted; wr rd xf and their halves, nsink and nsink_g are the row-driver
                     slice on vddp; nsink = the sink-bias generator's level while rd or sink is asserted, else
                     vss (the live row); nsink_g = that level while sink is asserted, else vss (every other
                     row); the generator, a follower on vddp referenced to vddp, boosts from sink on to
                     xf off to drive the whole array's nsink; ibias: 1 uA pushed into
                     the pin by the bench, terminated on a diode NMOS; enable: 5 V, low holds every 5 V phase off,
                     en low, and ibn, ibp, vsink at zero current)
  gamma_mux         red0 red1 red2 red3 red4 green0 .. green4 blue0 .. blue4 set_red set_green set_blue enable
                    vref0 vref1 vref2 vref3 vref4 vdda vddl vss
                    (one per array; set_* are the sequencer's 1.8 V one-hot set select; enable low, or two
                     sets high together, holds every switch off)
  reference_share   red0 .. blue4 set_red set_green set_blue enable vref0 .. vref4 vdda_mux vddl_mux vss
                     (the channel's share of gamma_mux and of the bus: 320 times its on-resistance in series
                     with 10 kohm, 2 pF on each vref)   [bench-side]
  pixel_load        write sense wr xf xf_b nsink vddp vss  params: n (pixels it stands for), field (1: C1
                     copies the write line while wr is high, the flat field of the array bench)   [bench-side]
  column            write sense electrode wr wr_b rd rd_b xf xf_b nsink nsink_g vddp vss  params: field
                     [bench-side]

Interlock (in bias_level_shift, 5 V domain): pre = pre_req & en & !rd_req & !fbsen_req;
fb_sen = fbsen_req & en & !pre_req; rd = rd_req & en & !pre_req. If both are requested the pre-discharge yields
and so do rd/fb_sen, so the pre-discharge never conducts with the sense loop or the follower.

Sequencer outputs (1.8 V, active high), 22 bits, out[21:0] =
  {light_blue, light_green, light_red, set_blue, set_green, set_red,
   pol, sink, xf, rd, wr, pre, fb_sen, fb_rep, rst, b2, b1, b0, sel3, sel2, sel1, sel0}
Inputs, 23 bits, in[22:0] = {light_delay[7:0], colour[1:0], mode, vbp[3:0], code[3:0], rst_n, vsync, hsync, pclk}.
mode 0 is monochrome (the red set, the three lights together), 1 field-sequential; colour 0 red, 1 green,
2 blue, 3 read as red, sampled with each accepted VSYNC.

Line phases, counts of pclk (16 MHz, 62.5 ns) after the registered HSYNC rise (count 0):
  0   code latched (inverted when pol = 0); sel[3:0] one-hot from code[3:2] driven at count 2
  4   preset: rst, wr, fb_rep on (fb_rep stays on outside program), pre on
  68  pre off
  72  sample: rst off
  74  b0 on, b1/b2 from code[1:0]
  88  program: rd on (the live row's sink follows rd)
  90  fb_rep off
  92  fb_sen on
  280 write off: wr off
  284 fb_sen off
  286 fb_rep on
  288 read off: rd off; b0, b1, b2 off
Global transfer, counts after VSYNC is taken (deferred until read off when it falls inside a line):
  8 sink on, 16 xf on, 32 pol toggles, 256 xf off, 272 sink off (transfer ends)
HSYNC is ignored from VSYNC until the transfer ends. The vbp HSYNC rises after VSYNC (counted also during the
transfer) are blanking; the next one is active line 1. Lines past 240 are locked out until the next VSYNC.
A short line (HSYNC while a line is in its phases) ends write, then read (>= 2 counts apart), then the new line's
preset >= 2 counts after read off. pol = 1 means VCOM = 2.9 V. Codes latched while pol = 0 are inverted
(code -> 15 - code), because they are displayed after the next transfer toggles pol to 1.
At the transfer start the mode is registered, the display colour takes the write colour and the write colour
the sampled colour, the lights fall, and a changing set falls with every set off until count 4. Lights rise
light_delay HSYNC rises after the transfer ends, if the frame just transferred wrote all 240 rows, began after
reset, and no mode change came at this transfer.
Reset: every output low (pol = 0); no set is selected until the first transfer.

Levels: vref = 0.9 1.3 1.9 2.5 2.9 V (the red set; green 1.1 1.45 1.9 2.35 2.7, blue 1.3 1.6 1.9 2.2 2.5); level(n) = vref[n/4] + (vref[n/4+1]-vref[n/4])*((n%4)+0.5)/4, 0.95 .. 2.85 V;
level(n) + level(15-n) = 3.8 V.

Column environment (estimates from the drawn 2 x 2 tile): pixel pitch 20 um, column 4.8 mm; write and sense lines
metal2, about 6.3 fF of wire a pixel besides the off switches; pixel follower about W/L 20 in weak inversion at 0.5 uA;
C1 and C2 are 6.6 x 18 um MIMs (245 fF each).
