column loop gain with the live pixel in program, lowest, middle and highest codes
.include benches/column.spice
.param vin=1.9 sink_current=0.5u

* supplies
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}

* bias stimulus
iibn vdda ibn 1u
iibp ibp 0 1u
isink vdda vsink {sink_current}
xsinkref vsink vsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42

* dac stand-in
vin dac 0 {vin}
rdac dac inp 20k
cdac inp 0 2p

* program phases: wr and rd on, xf off, sense loop closed
ven en 0 {vdd}
venb en_b 0 0
vfbr fb_rep 0 0
vfbrb fb_rep_b 0 {vdd}
vfbs fb_sen 0 {vdd}
vfbsb fb_sen_b 0 0
vpre pre 0 0
vwr wr 0 {vdd}
vwrb wr_b 0 0
vrd rd 0 {vdd}
vrdb rd_b 0 0
vxf xf 0 0
vxfb xf_b 0 {vdd}

* the live row's sink follows vsink, every other row is off
vnsinkg nsink_g 0 0

xamp inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda 0 column_amp
xcol out sense_line electrode wr wr_b rd rd_b xf xf_b vsink nsink_g vddp 0 column

* loop break at the sense input: closed at dc, driven at ac
lbreak sense_line sense 1g
cbreak sense inject 1
vinject inject 0 0 ac 1

.control
set num_threads=1
save v(sense_line) v(inp) v(xcol.xpixel.c1) v(xcol.xpixel.fs) v.xcol.vfollow#branch

* follower gm from two sink currents, vgs at the nominal one
echo "vdac vgs vgs_raised drain drain_raised" > loop_follower.txt
foreach level 0.95 1.9 2.85
  alterparam vin = $level
  alterparam sink_current = 0.55u
  reset
  op
  let vgs = v(xcol.xpixel.c1) - v(xcol.xpixel.fs)
  set vgs_raised = "$&vgs"
  let drain = v.xcol.vfollow#branch
  set drain_raised = "$&drain"
  alterparam sink_current = 0.5u
  reset
  op
  let vgs = v(xcol.xpixel.c1) - v(xcol.xpixel.fs)
  let drain = v.xcol.vfollow#branch
  echo "$&v(inp) $&vgs $vgs_raised $&drain $drain_raised" >> loop_follower.txt
  ac dec 40 1 100meg
  wrdata loop_gain_$level v(sense_line)
end
.endc
.end
