iseline-column, power-up in both supply orders with enable low, then one line and one transfer
.include benches/channel.spice
.include benches/sequencer_core.spice

* two parts 140 us apart, part a with vdda and vddp first and part b with vddl first, then vddp ahead
* of vdda. In each, at us from its start: ramps at 1 and 26 (vddp at 13 in part b), reset released at 50, a vsync at 51 whose transfer falls while
* enable is low, enable at 71, a line at 80 (code 0 in part a, 15 in part b) and its transfer from the
* vsync at 102.4. Enable, reset and every rail fall between the parts.
.param part_a=0 part_b=140u
.param ramp=20u fall=10u tr=2n tedge=20n

* supplies
vdda vdda 0 pwl(0 0 {part_a+1u} 0 {part_a+1u+ramp} {vdd} {part_a+128u} {vdd} {part_a+128u+fall} 0
+ {part_b+26u} 0 {part_b+26u+ramp} {vdd})
vddp vddp 0 pwl(0 0 {part_a+1u} 0 {part_a+1u+ramp} {vdd} {part_a+128u} {vdd} {part_a+128u+fall} 0
+ {part_b+13u} 0 {part_b+13u+ramp} {vdd})
vddl vddl 0 pwl(0 0 {part_a+26u} 0 {part_a+26u+ramp} {vddl} {part_a+128u} {vddl} {part_a+128u+fall} 0
+ {part_b+1u} 0 {part_b+1u+ramp} {vddl})

* the reference sets, the bias reference and the vcom driver come up with vdda, as they would from
* circuits on the same rail.
bred0 red0 0 v = 0.9 * v(vdda) / {vdd}
bred1 red1 0 v = 1.3 * v(vdda) / {vdd}
bred2 red2 0 v = 1.9 * v(vdda) / {vdd}
bred3 red3 0 v = 2.5 * v(vdda) / {vdd}
bred4 red4 0 v = 2.9 * v(vdda) / {vdd}
bgreen0 green0 0 v = 1.1 * v(vdda) / {vdd}
bgreen1 green1 0 v = 1.45 * v(vdda) / {vdd}
bgreen2 green2 0 v = 1.9 * v(vdda) / {vdd}
bgreen3 green3 0 v = 2.35 * v(vdda) / {vdd}
bgreen4 green4 0 v = 2.7 * v(vdda) / {vdd}
bblue0 blue0 0 v = 1.3 * v(vdda) / {vdd}
bblue1 blue1 0 v = 1.6 * v(vdda) / {vdd}
bblue2 blue2 0 v = 1.9 * v(vdda) / {vdd}
bblue3 blue3 0 v = 2.2 * v(vdda) / {vdd}
bblue4 blue4 0 v = 2.5 * v(vdda) / {vdd}
xreferences red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable vref0 vref1 vref2 vref3 vref4 vddl 0 reference_share

bbias vdda ibias i = 1u * max(v(vdda), 0) / {vdd}
cbias ibias 0 1p

bvcom vcom_drive 0 v = (1.9 + tanh((v(pol) - {vddl/2}) * 20)) * v(vdda) / {vdd}
rvcom vcom_drive vcom 100
cvcom vcom 0 200p
clc electrode vcom 10f

* 5 V enable from power control
venable enable_s 0 pwl(0 0 {part_a+71u} 0 {part_a+71u+tedge} {vdd} {part_a+126u} {vdd} {part_a+126u+tedge} 0
+ {part_b+71u} 0 {part_b+71u+tedge} {vdd})
renable enable_s enable 1k
cenable enable 0 50f

* logic inputs
* the sequencer's logic drives its buffers' inputs at the fixed vddl parameter, but the buffers sit on the
* ramping vddl rail, so every phase follows that rail. The sequencer is held in reset until both rails
* are up, so the model assumes that its flip-flops come up reset, and every logic input stays low until
* then.

vrstn rst_n_s 0 pwl(0 0 {part_a+50u} 0 {part_a+50u+tr} {vddl} {part_a+127u} {vddl} {part_a+127u+tr} 0
+ {part_b+50u} 0 {part_b+50u+tr} {vddl})
vhsync hsync_s 0 pwl(0 0 {part_a+80u} 0 {part_a+80u+tr} {vddl} {part_a+81u} {vddl} {part_a+81u+tr} 0
+ {part_b+80u} 0 {part_b+80u+tr} {vddl} {part_b+81u} {vddl} {part_b+81u+tr} 0)
vvsync vsync_s 0 pwl(0 0 {part_a+51u} 0 {part_a+51u+tr} {vddl} {part_a+52u} {vddl} {part_a+52u+tr} 0
+ {part_a+102.4u} 0 {part_a+102.4u+tr} {vddl} {part_a+103.4u} {vddl} {part_a+103.4u+tr} 0
+ {part_b+51u} 0 {part_b+51u+tr} {vddl} {part_b+52u} {vddl} {part_b+52u+tr} 0
+ {part_b+102.4u} 0 {part_b+102.4u+tr} {vddl} {part_b+103.4u} {vddl} {part_b+103.4u+tr} 0)
vcode code_s 0 pwl(0 0 {part_b+75u} 0 {part_b+75u+tr} {vddl} {part_b+100u} {vddl} {part_b+100u+tr} 0)
rrstn rst_n_s rst_n 1k
rhsync hsync_s hsync 1k
rvsync vsync_s vsync 1k
rcode0 code_s code0 1k
rcode1 code_s code1 1k
rcode2 code_s code2 1k
rcode3 code_s code3 1k
crstn rst_n 0 20f
chsync hsync 0 20f
cvsync vsync 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f

* monochrome, the red set
vmode mode 0 0
vcolour colour0 0 0
vcolour1 colour1 0 0

vvbp vbp 0 0
rvbp vbp vbp0 1k
rvbp1 vbp vbp1 1k
rvbp2 vbp vbp2 1k
rvbp3 vbp vbp3 1k

* a shifter with vddl down holds whatever its latch resolves to, and in ngspice most settle half way.
* 2 fF from each latch's q to vdda makes every one resolve high in part a, so that every phase is
* requested at once while enable is low. The pull-downs take them over once vddl is up.
cpush_sel0 xchan.xbias.q_sel0 vdda 2f
cpush_sel1 xchan.xbias.q_sel1 vdda 2f
cpush_sel2 xchan.xbias.q_sel2 vdda 2f
cpush_sel3 xchan.xbias.q_sel3 vdda 2f
cpush_b0 xchan.xbias.q_b0 vdda 2f
cpush_b1 xchan.xbias.q_b1 vdda 2f
cpush_b2 xchan.xbias.q_b2 vdda 2f
cpush_rst xchan.xbias.q_rst vdda 2f
cpush_fbrep xchan.xbias.q_fbrep vdda 2f
cpush_fbsen xchan.xbias.q_fbsen vdda 2f
cpush_pre xchan.xbias.q_pre vdda 2f
cpush_wr xchan.xbias.q_wr vdda 2f
cpush_rd xchan.xbias.q_rd vdda 2f
cpush_xf xchan.xbias.q_xf vdda 2f
cpush_sink xchan.xbias.q_sink vdda 2f

xchan vref0 vref1 vref2 vref3 vref4 ibias enable pclk hsync vsync rst_n code0 code1 code2 code3
+ vbp0 vbp1 vbp2 vbp3 mode colour0 colour1 electrode pol set_red set_green set_blue vdda vddp vddl 0 channel

* trtol 2, as in the codes bench; the 1 us peaks of the supply currents need its 40 ns step
.option trtol=2
.control
set num_threads=1
save vdda vddp vddl enable electrode vcom vdda#branch vddp#branch vddl#branch
save xchan.pre xchan.rd xchan.rd_b xchan.fb_sen xchan.fb_sen_b xchan.xf xchan.xf_b xchan.wr xchan.wr_b
tran 10n 266u 0 40n
wrdata powerup.txt v(vdda) v(vddp) v(vddl) v(enable) i(vdda) i(vddp) i(vddl) v(xchan.pre) v(xchan.rd) v(xchan.rd_b) v(xchan.fb_sen) v(xchan.fb_sen_b) v(xchan.xf) v(xchan.xf_b) v(xchan.wr) v(xchan.wr_b) v(electrode) v(vcom)
.endc
.end
