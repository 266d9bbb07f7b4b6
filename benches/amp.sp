column amplifier alone, stand-in pixel and lines, loop gain, offset, slew and idle current
.param vin=1.9 sense_mode=1 fast_edge=10n

* supplies, the amplifier's own through an ammeter
vdda vdda 0 {vdd}
vamp vdda vdda_amp 0

* bias stimulus
iibn vdda ibn 1u
iibp ibp 0 1u
isink vdda vsink 0.5u
xsinkref vsink vsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dac stand-in: source resistance and the ladder's output capacitance
* vin holds the dc level, vstep moves it for the slew run
vin dac_dc 0 {vin} ac 0
vstep dac dac_dc pwl(0 0 5u 0 {5u+fast_edge} {0.95-vin} 15u {0.95-vin} {15u+fast_edge} {2.85-vin} 25u {2.85-vin} {25u+fast_edge} {0.95-vin})
rdac dac inp 20k
cdac inp 0 2p

* phases, 5 V levels
ven en 0 {vdd}
venb en_b 0 0
vfbr fb_rep 0 {vdd*(1-sense_mode)}
vfbrb fb_rep_b 0 {vdd*sense_mode}
vfbs fb_sen 0 {vdd*sense_mode}
vfbsb fb_sen_b 0 {vdd*(1-sense_mode)}
vpre pre 0 0
vwr wr 0 {vdd}
vwrb wr_b 0 0
vrd rd 0 {vdd*sense_mode}
vrdb rd_b 0 {vdd*(1-sense_mode)}

xamp inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda_amp 0 column_amp

* write line, about 1 pF over 3.84 mm of metal2
cw_write_near out 0 0.5p
rw_write out write_far 1.6k
cw_write_far write_far 0 0.5p

* stand-in pixel: write TG, C1, follower with its sink, sense TG
xwn write_far wr c1 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xwp write_far wr_b c1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xc1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xfol vdda c1 fs fs sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsink fs vsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrn fs rd sense_far 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrp fs rd_b sense_far vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sense line, about 1.3 pF with its loads
cw_sense_far sense_far 0 0.65p
rw_sense sense_far sense_line 1.6k
cw_sense_near sense_line 0 0.65p

* loop break at the sense input: closed at dc, driven at ac
lbreak sense_line sense 1g
cbreak sense inject 1
vinject inject 0 0 ac 1

.control
set num_threads=1
save v(out) v(inp) v(sense) v(sense_line) i(vamp)

* loop gain and closed-loop levels at the lowest, middle and highest codes
echo "vdac sense out" > amp_op.txt
echo "vdac out" > amp_preset.txt
foreach level 0.95 1.9 2.85
  alterparam vin = $level
  alterparam sense_mode = 1
  reset
  op
  echo "$&v(inp) $&v(sense) $&v(out)" >> amp_op.txt
  ac dec 40 1 100meg
  wrdata amp_loop_$level v(sense_line) v(out)
  alterparam sense_mode = 0
  reset
  op
  echo "$&v(inp) $&v(out)" >> amp_preset.txt
end

* slew on the replica loop and idle current, middle code before the first step
alterparam vin = 1.9
alterparam sense_mode = 0
reset
tran 5n 35u
wrdata amp_slew.txt v(out) v(inp) i(vamp)
.endc
.end
