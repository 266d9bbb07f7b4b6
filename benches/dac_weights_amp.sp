c-2c dac bit weights, loaded by the extracted column amplifier in its replica loop
.include benches/dac_weights.spice

* amplifier biased as in the channel, the replica loop closed as while the bits settle
iibn vdda ibn 1u
iibp ibp 0 1u
isink vdda vsink 0.5u
xsinkref vsink vsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
ven en 0 {vdd}
venb en_b 0 0
vfbr fb_rep 0 {vdd}
vfbrb fb_rep_b 0 0
vfbs fb_sen 0 0
vfbsb fb_sen_b 0 {vdd}
vpre pre 0 0
xamp vdac sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda 0 column_amp
csense sense 0 1.3p

* write line, about 1 pF over 3.84 mm of metal2
cw_write_near out 0 0.5p
rw_write out write_far 1.6k
cw_write_far write_far 0 0.5p
.end
