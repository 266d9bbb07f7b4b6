column loop gain with the live pixel in program, and the preset loop through the replica, lowest, middle and highest codes
.include benches/column.spice
.param vin=1.9 sink_current=0.4u preset_open=0 preset_shift=0.7

* supplies
vdda vdda 0 {vdd}
vddp vddp 0 {vdd}

* dac stand-in, one for each amplifier
vin dac 0 {vin}
rdac dac inp 20k
cdac inp 0 2p
rdac_preset dac inp_preset 20k
cdac_preset inp_preset 0 2p

* row lines: wr on and xf off in both loops, rd on in program alone
ven en 0 {vdd}
venb en_b 0 0
vwr wr 0 {vdd}
vwrb wr_b 0 0
vxf xf 0 0
vxfb xf_b 0 {vdd}
vnsinkg nsink_g 0 0
vrd rd 0 {vdd}
vrdb rd_b 0 0
vrd_preset rd_preset 0 0
vrdb_preset rd_b_preset 0 {vdd}

* program: sense loop closed, the live row's sink gate from a 0.4 uA diode, as the row slice biases it
iibn vdda ibn 1u
iibp ibp 0 1u
isink vdda vsink 0.5u
xsinkref vsink vsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
irow vddp nsink {sink_current}
xrowref nsink nsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
vfbr fb_rep 0 0
vfbrb fb_rep_b 0 {vdd}
vfbs fb_sen 0 {vdd}
vfbsb fb_sen_b 0 0
vpre pre 0 0

xamp inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda 0 column_amp
xcol out sense_line electrode wr wr_b rd rd_b xf xf_b nsink nsink_g vddp 0 column

* loop break at the sense input: closed at dc, driven at ac
lbreak sense_line sense 1g
cbreak sense inject 1
vinject inject 0 0 ac 1

* preset: inverting input on the replica, sense line pulled to vss, every sink off
iibn_preset vdda ibn_preset 1u
iibp_preset ibp_preset 0 1u
isink_preset vdda vsink_preset 0.5u
xsinkref_preset vsink_preset vsink_preset 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
vfbr_preset fb_rep_preset 0 {vdd*(1-preset_open)}
vfbrb_preset fb_rep_b_preset 0 {vdd*preset_open}
vfbs_preset fb_sen_preset 0 {vdd*preset_open}
vfbsb_preset fb_sen_b_preset 0 {vdd*(1-preset_open)}
vpre_preset pre_preset 0 {vdd*(1-preset_open)}

xamp_preset inp_preset sense_preset out_preset fb_rep_preset fb_rep_b_preset fb_sen_preset fb_sen_b_preset pre_preset
+ en en_b ibn_preset ibp_preset vsink_preset vdda 0 column_amp
xcol_preset out_preset sense_line_preset electrode_preset wr wr_b rd_preset rd_b_preset xf xf_b 0 nsink_g vddp 0 column

* the replica loop has no node outside the amplifier to break, so its return ratio comes from the
* output impedance (Blackman): closed, and again with the replica switch open and the inverting
* input on the sense port, which a servo from the output holds at the same dc level and at ac ground
rsense_preset sense_line_preset sense_preset {preset_open ? 1e15 : 1m}
eservo servo 0 out_preset 0 1
vshift servo servo_shifted {preset_shift}
lservo servo_shifted servo_dc 1g
cservo servo_dc 0 1
rservo servo_dc sense_preset {preset_open ? 1m : 1e15}
iprobe 0 out_preset 0 ac 1

.control
set num_threads=1
save v(sense_line) v(inp) v(out_preset) v(inp_preset) v(xcol.xpixel.c1) v(xcol.xpixel.fs) v.xcol.vfollow#branch

echo "vdac vgs vgs_raised drain drain_raised" > loop_follower.txt
echo "vdac closed open" > loop_preset.txt
foreach level 0.95 1.9 2.85
  alterparam vin = $level
  alterparam preset_open = 0

  * follower gm from two sink currents, vgs at the nominal one
  alterparam sink_current = 0.44u
  reset
  op
  let vgs = v(xcol.xpixel.c1) - v(xcol.xpixel.fs)
  set vgs_raised = "$&vgs"
  let drain = v.xcol.vfollow#branch
  set drain_raised = "$&drain"
  alterparam sink_current = 0.4u
  reset
  op
  let vgs = v(xcol.xpixel.c1) - v(xcol.xpixel.fs)
  let drain = v.xcol.vfollow#branch
  echo "$&v(inp) $&vgs $vgs_raised $&drain $drain_raised" >> loop_follower.txt

  * both loops closed
  let shift = v(out_preset) - v(inp_preset)
  set shift = "$&shift"
  set closed = "$&v(out_preset)"
  ac dec 40 1 100meg
  wrdata loop_gain_$level v(sense_line) v(out_preset)

  * preset loop open at ac
  alterparam preset_open = 1
  alterparam preset_shift = $shift
  reset
  op
  echo "$&v(inp_preset) $closed $&v(out_preset)" >> loop_preset.txt
  ac dec 40 1 100meg
  wrdata loop_preset_open_$level v(out_preset)
end
.endc
.end
