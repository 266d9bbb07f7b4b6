dac levels into the column amplifier's input through one line, sixteen codes, for the channel model
.param code=0
.param seg={floor(code/4)}
.param bit1={code-2*floor(code/2)}
.param bit2={floor(code/2)-2*floor(code/4)}
.param tr=5n

.include ../cells/pixel.spice

vdda vdda 0 {vdd}
vddp vddp 0 {vdd}

* reference bus, one channel's share of 320
vr0 r0 0 0.9
vr1 r1 0 1.3
vr2 r2 0 1.9
vr3 r3 0 2.5
vr4 r4 0 2.9
rb0 r0 vref0 10k
rb1 r1 vref1 10k
rb2 r2 vref2 10k
rb3 r3 vref3 10k
rb4 r4 vref4 10k
cb0 vref0 0 2p
cb1 vref1 0 2p
cb2 vref2 0 2p
cb3 vref3 0 2p
cb4 vref4 0 2p

* bias stimulus as the mirrors give it
iibn vdda ibn 1u
iibp ibp 0 1u
isink vdda vsink 0.5u
xsinkref vsink vsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
ipixel vddp nsink 0.45u
xpixelref nsink nsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cnsink nsink 0 1.3p

* line phases at the sequencer's counts of 62.5 ns: preset 0.25 us, pre off 4.25 us, reset off
* 4.5 us, bits 4.625 us, rd 5.5 us, replica off 5.625 us, sense on 5.75 us, write off 17.5 us
vrst rst 0 pwl(0 0 0.25u 0 {0.25u+tr} {vdd} 4.5u {vdd} {4.5u+tr} 0)
vrstb rst_b 0 pwl(0 {vdd} 0.25u {vdd} {0.25u+tr} 0 4.5u 0 {4.5u+tr} {vdd})
vb0 b0 0 pwl(0 0 4.625u 0 {4.625u+tr} {vdd})
vb0b b0_b 0 pwl(0 {vdd} 4.625u {vdd} {4.625u+tr} 0)
vb1 b1 0 pwl(0 0 4.625u 0 {4.625u+tr} {vdd*bit1})
vb1b b1_b 0 pwl(0 {vdd} 4.625u {vdd} {4.625u+tr} {vdd*(1-bit1)})
vb2 b2 0 pwl(0 0 4.625u 0 {4.625u+tr} {vdd*bit2})
vb2b b2_b 0 pwl(0 {vdd} 4.625u {vdd} {4.625u+tr} {vdd*(1-bit2)})
vs0 sel0 0 {vdd*(seg==0)}
vs1 sel1 0 {vdd*(seg==1)}
vs2 sel2 0 {vdd*(seg==2)}
vs3 sel3 0 {vdd*(seg==3)}
vs0b sel0_b 0 {vdd*(seg!=0)}
vs1b sel1_b 0 {vdd*(seg!=1)}
vs2b sel2_b 0 {vdd*(seg!=2)}
vs3b sel3_b 0 {vdd*(seg!=3)}
ven en 0 {vdd}
venb en_b 0 0
vfbr fb_rep 0 pwl(0 {vdd} 5.625u {vdd} {5.625u+tr} 0)
vfbrb fb_rep_b 0 pwl(0 0 5.625u 0 {5.625u+tr} {vdd})
vfbs fb_sen 0 pwl(0 0 5.75u 0 {5.75u+tr} {vdd})
vfbsb fb_sen_b 0 pwl(0 {vdd} 5.75u {vdd} {5.75u+tr} 0)
vpre pre 0 pwl(0 0 0.25u 0 {0.25u+tr} {vdd} 4.25u {vdd} {4.25u+tr} 0)
vwr wr_drive 0 pwl(0 0 0.25u 0 {0.25u+tr} {vdd} 17.5u {vdd} {17.5u+tr} 0)
vwrb wr_b_drive 0 pwl(0 {vdd} 0.25u {vdd} {0.25u+tr} 0 17.5u 0 {17.5u+tr} {vdd})
vrd rd_drive 0 pwl(0 0 5.5u 0 {5.5u+tr} {vdd})
vrdb rd_b_drive 0 pwl(0 {vdd} 5.5u {vdd} {5.5u+tr} 0)
vxf xf 0 0
vxfb xf_b 0 {vdd}

* row lines of the live pixel, 2.1 kohm into 1 pF
rwr wr_drive wr 2.1k
rwr_b wr_b_drive wr_b 2.1k
rrd rd_drive rd 2.1k
rrd_b rd_b_drive rd_b 2.1k
cwr wr 0 1p
cwr_b wr_b 0 1p
crd rd 0 1p
crd_b rd_b 0 1p

xsel vref0 vref1 vref2 vref3 vref4 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b vlo vhi vdda 0 segment_selector
xdac vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda 0 c2c_dac
xamp vdac sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda 0 column_amp

* write and sense lines, about 1 pF and 1.3 pF over 3.84 mm, the live pixel at the far end
cw_write_near out 0 0.5p
rw_write out write_far 1.6k
cw_write_far write_far 0 0.5p
cw_sense_far sense_far 0 0.65p
rw_sense sense_far sense 1.6k
cw_sense_near sense 0 0.65p
xpixel write_far sense_far electrode wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel
clc electrode 0 10f

* the xspice bridges of the sequencer cut trtol to 1 for the whole circuit; 2 keeps every electrode
* figure within 0.03 mV of the 10 ns, trtol 1 run at tt and takes a fifth fewer steps
.control
set num_threads=1
set xtrtol=2
save vdac sense
echo "code vdac sense" > model_dac.txt
let k = 0
while k < 16
  alterparam code = $&k
  reset
  tran 10n 17.45u 0 40n
  meas tran vd find v(vdac) at=17.4u
  meas tran vs find v(sense) at=17.4u
  echo "$&k $&vd $&vs" >> model_dac.txt
  let k = k + 1
end
.endc
.end
