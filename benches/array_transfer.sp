iseline-column standing for its array at transfer: a flat field swung full scale both ways
.include benches/channel.spice
.include benches/sequencer_core.spice
.param t0=20u frame=44.8u tr=2n

* common supply impedance of the array, package and on-chip bus, on vddp and on vss alike. The package
* gives four pads a rail, about 1.2 nH and 0.15 ohm each with its bond wire and lead. The edge bus is
* metal5 6.4 mm long and 30 um wide, about 6 ohm end to end, fed from both ends, so the middle column
* sits behind about 0.75 ohm of it.
.param common_r = 0.8
.param common_l = 0.3n

* the other 319 columns: their vddp rail, 8 segments of 2.49 pF each (mostly the deep n-wells' junction
* to the substrate), on the chip side of the common impedance
.param other_rail_c = {319 * 8 * 2.49p}

* supplies
vdda_source vdda_board 0 {vdd}
vi_vdda vdda_board vdda 0
vddp_source vddp_board 0 {vdd}
lvddp vddp_board vddp_pad {common_l}
rvddp vddp_pad vddp {common_r}
lvss vss_pad 0 {common_l}
rvss vss vss_pad {common_r}
vddl vddl 0 {vddl}
cother_rail vddp vss {other_rail_c}

* the other columns draw what this one draws: its column's vddp current, which the pixels return to
* vss, and its strip's vdda current, which returns through vss. The column's own vss pin also carries
* the live row's lines and nsink, which are the whole row's, so it is not scaled.
fother_vddp vddp vss v.xchan.vprobe_column 319
fother_vdda vdda_board vss vi_vdda 319

* the three reference sets through the multiplexer onto the channel's share of the bus, its wire
* capacitance to the chip's vss
.include benches/reference_sets.spice
xreferences red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable vref0 vref1 vref2 vref3 vref4 vddl vss reference_share

* bias reference, 1 uA into the channel
ibias vdda ibias 1u
cbias ibias vss 1p

* 5 v enable from power control, after the supplies
venable enable_s 0 pwl(0 0 0.5u 0 {0.5u+20n} {vdd})
renable enable_s enable 1k
cenable enable 0 50f

* logic inputs through 1 kohm
vrstn rst_n_s 0 pwl(0 0 1u 0 {1u+tr} {vddl})
vhsync hsync_s 0 pulse(0 {vddl} {t0} {tr} {tr} 1u {frame})
vvsync vsync_s vsync_first pulse(0 {vddl} {t0+22.4u} {tr} {tr} 1u {frame})
vvsync0 vsync_first 0 pwl(0 0 1.5u 0 {1.5u+tr} {vddl} 2.5u {vddl} {2.5u+tr} 0)
rrstn rst_n_s rst_n 1k
rhsync hsync_s hsync 1k
rvsync vsync_s vsync 1k
crstn rst_n 0 20f
chsync hsync 0 20f
cvsync vsync 0 20f

* code 0 in every frame: the frames latched while pol is high write the lowest level and the inverted
* frames between them the highest, so the second transfer swings the field up by 1.9 V and the third
* swings it down
vcode code_s 0 0
rcode0 code_s code0 1k
rcode1 code_s code1 1k
rcode2 code_s code2 1k
rcode3 code_s code3 1k
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f

* one-line frames: no blanking hsync to skip
* monochrome, the red set
vmode mode 0 0
vcolour colour0 0 0
vcolour1 colour1 0 0

vvbp vbp 0 0
rvbp vbp vbp0 1k
rvbp1 vbp vbp1 1k
rvbp2 vbp vbp2 1k
rvbp3 vbp vbp3 1k

* vcom driver following pol (pol high: 2.9 V), 20 ns edges into the common electrode
bvcom vcom_drive 0 v = 1.9 + tanh((v(pol) - {vddl/2}) * 20)
rvcom vcom_drive vcom 100
cvcom vcom 0 200p

* liquid crystal of the live pixel
clc electrode vcom 10f

xchan vref0 vref1 vref2 vref3 vref4 ibias enable pclk hsync vsync rst_n code0 code1 code2 code3
+ vbp0 vbp1 vbp2 vbp3 mode colour0 colour1 electrode pol set_red set_green set_blue vdda vddp vddl vss channel field=1

* the rest of the array's nsink: 239 rows of 319 pixels, in four groups along the 4.8 mm feed from the
* generator (metal2 2 um wide, 300 ohm and 1 pF). Each group has its rows' pass and off switches, their
* row wires (6.07 fF a pixel) and their sinks as devices, whose drains follow the column's own loads so
* that the flat field's swing couples into nsink as it does in the array. The sinks' current returns
* through the copies of vss and of the loads' follower node, outside the common impedance, because the
* other columns' current is already drawn above.
.param rest_sinks = {239 * 319 / 4}
.param rest_rows = 60
erest_vss rest_vss 0 vss 0 1
erest_fs rest_fs 0 xchan.xcol.xload_4.fs 0 1
rfeed_1 xchan.xbias.vsink_row feed_1 75
rfeed_2 feed_1 feed_2 75
rfeed_3 feed_2 feed_3 75
rfeed_4 feed_3 feed_4 75
cfeed_1 feed_1 vss 0.25p
cfeed_2 feed_2 vss 0.25p
cfeed_3 feed_3 vss 0.25p
cfeed_4 feed_4 vss 0.25p

xrest_pass_1 rest_1 xchan.xbias.sk feed_1 vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
xrest_off_1 rest_1 xchan.xbias.sk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
crest_wire_1 rest_1 vss {rest_sinks*6.07f}
xrest_sink_1 rest_fs rest_1 rest_vss rest_vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_sinks*0.42} l=4 nf={rest_sinks} ad={rest_sinks*0.1218} as={rest_sinks*0.1218} pd={rest_sinks*1.42} ps={rest_sinks*1.42}

xrest_pass_2 rest_2 xchan.xbias.sk feed_2 vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
xrest_off_2 rest_2 xchan.xbias.sk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
crest_wire_2 rest_2 vss {rest_sinks*6.07f}
xrest_sink_2 rest_fs rest_2 rest_vss rest_vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_sinks*0.42} l=4 nf={rest_sinks} ad={rest_sinks*0.1218} as={rest_sinks*0.1218} pd={rest_sinks*1.42} ps={rest_sinks*1.42}

xrest_pass_3 rest_3 xchan.xbias.sk feed_3 vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
xrest_off_3 rest_3 xchan.xbias.sk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
crest_wire_3 rest_3 vss {rest_sinks*6.07f}
xrest_sink_3 rest_fs rest_3 rest_vss rest_vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_sinks*0.42} l=4 nf={rest_sinks} ad={rest_sinks*0.1218} as={rest_sinks*0.1218} pd={rest_sinks*1.42} ps={rest_sinks*1.42}

xrest_pass_4 rest_4 xchan.xbias.sk feed_4 vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
xrest_off_4 rest_4 xchan.xbias.sk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_rows*0.84} l=0.5 nf={rest_rows} ad={rest_rows*0.2436} as={rest_rows*0.2436} pd={rest_rows*2.26} ps={rest_rows*2.26}
crest_wire_4 rest_4 vss {rest_sinks*6.07f}
xrest_sink_4 rest_fs rest_4 rest_vss rest_vss sky130_fd_pr__nfet_g5v0d10v5 w={rest_sinks*0.42} l=4 nf={rest_sinks} ad={rest_sinks*0.1218} as={rest_sinks*0.1218} pd={rest_sinks*1.42} ps={rest_sinks*1.42}

* trtol 2, as in the codes bench, and a 200 ns step
.option trtol=2
.control
set num_threads=1
save electrode vcom vss xchan.xcol.nsink_far xchan.xcol.vss_8 rest_4 xchan.xcol.vddp_8 xchan.xcol.xpixel.c1 xchan.xcol.xload_1.c1 xchan.xcol.xload_8.c1 xchan.xbias.sk xchan.xf xchan.rd
tran 10n 155u 0 200n
echo "frame electrode vcom" > array_frames.txt
let k = 0
while k < 3
  let t_held = 20u + k * 44.8u + 43.5u
  meas tran e find v(electrode) at=$&t_held
  meas tran c find v(vcom) at=$&t_held
  echo "$&k $&e $&c" >> array_frames.txt
  let k = k + 1
end
let sink_gate = v(xchan.xcol.nsink_far) - v(xchan.xcol.vss_8)
let rest_gate = v(rest_4) - v(vss)
wrdata array_wave.txt sink_gate rest_gate v(xchan.xcol.vddp_8) v(xchan.xcol.xpixel.c1) v(xchan.xcol.xload_1.c1) v(xchan.xcol.xload_8.c1) v(xchan.xbias.sk) v(xchan.xf) v(xchan.rd)
.endc
.end
