* column amplifier
.subckt column_amp inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda vss

* bias references, 1 uA each
* the pmos reference runs at about 0.6 V overdrive, so every pmos source mirrored from it has a low gm
xmbn ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp ibp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58

* cascode gate biases, 0.5 uA each
* weak diodes set vcp and vcn one saturation voltage beyond the cascodes' own vgs, clear of the
* high-overdrive folding sources and summing mirror
xmcpd vcp vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcpi vcp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnd vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcni vcn ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* nmos input pair, 15 um2 a side in two halves for the common centroid
xtn tn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1a a2 inp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=7.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm1b a2 inp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=7.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2a a1 inn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=7.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm2b a1 inn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=7.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* pmos input pair, 34 um2 a side in two halves, body on the common source
* w/l near 0.5 for gm against the folding sources; the gate area is what the dac's trim assumes
xtp tp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3a b2 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm3b b2 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4a b1 inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4b b1 inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=8.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding sources, 1.5 uA, each two parallel stacks of two 3/20 at 0.6 V overdrive, so that their
* mismatch adds less than half as much at the input as the pair's own
xm5a1 a1 ibp a1s1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5b1 a1s1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5a2 a1 ibp a1s2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm5b2 a1s2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6a1 a2 ibp a2s1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6b1 a2s1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6a2 a2 ibp a2s2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm6b2 a2s2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3 l=20 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 xl_p vcp a1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 gp vcp a2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating class-ab control, left copy keeps the branches alike
xm13 xl_n vpab xl_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 xl_p vnab xl_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 gn vpab gp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 gp vnab gn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* summing mirror with cascodes
* each side two parallel stacks of two 2.25/20 at about 0.45 V overdrive, as far as gn leaves room
* for the cascode
xm11 xl_n vcn b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm12 gn vcn b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm9a1 b1 xl_n b1s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm9b1 b1s1 xl_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm9a2 b1 xl_n b1s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm9b2 b1s2 xl_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm10a1 b2 xl_n b2s1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm10b1 b2s1 xl_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm10a2 b2 xl_n b2s2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08
xm10b2 b2s2 xl_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.25 l=20 ad=0.6525 as=0.6525 pd=5.08 ps=5.08

* class-ab bias stacks, 0.5 uA, output devices at four times this
xrp1 rp rp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrp2 vpab vpab rp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrps vpab ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn1 rn rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 vnab vnab rn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrns vnab ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=20 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output stage, fingers as drawn
xopa out gp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopb out gp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopc out gp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xopd out gp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xona out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xonb out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* miller compensation, split over both gates
* 34 um squares (2.3 pF each) cross the column loop near 270 kHz at fast and 70 C, where the follower's
* pole is lowest; 30 um left 56 degrees there
* nulling resistors near 100k put a left-half-plane zero near 1 MHz, against the follower's pole
xrz1 out cz1 vss sky130_fd_pr__res_high_po w=0.69 l=200
xrz2 out cz2 vss sky130_fd_pr__res_high_po w=0.69 l=200
xcc1 gp cz1 sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcc2 gn cz2 sky130_fd_pr__cap_mim_m3_1 w=34 l=34

* slew boost up: sinks at b2 once inn sits well below inp
* the threshold device swallows the narrow side's quiescent share, so the boost adds no small-signal gm
* the pair is nine equal units, 1 to 8: a single 8 um device falls in another model bin and made the
* ratio near 1 to 2.5, which left the threshold with no margin at slow
xbut bu ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbu1 du inn bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2a vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2b vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2c vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2d vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2e vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2f vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2g vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2h vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuh du ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbud du du vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuoa b2 du vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58
xbuob b2 du vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58
xbuoc b2 du vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58
xbuod b2 du vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6.5 l=2 ad=1.885 as=1.885 pd=13.58 ps=13.58

* slew boost down: sources into a2 once inp sits well below inn
xbdt bd ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbd1 dd inp bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2a vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2b vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2c vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2d vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2e vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2f vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2g vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2h vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdh dd ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
xbdd dd dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdo pd dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpd pd pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpoa a2 pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpob a2 pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpoc a2 pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpod a2 pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica follower in its own p-well, wide so that it drops about 150 mV less than the pixel's
xrepa vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepb vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepc vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepd vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepe vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepf vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepg vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreph vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepi vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepj vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepk vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepl vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepm vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepn vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepo vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepp vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepq vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrepr vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xreps vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrept vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xrsk rep vsink rse vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrse rse en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverting input selector
xtrn rep fb_rep inn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrp rep fb_rep_b inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsn sense fb_sen inn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsp sense fb_sen_b inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense-line pre-discharge
xpre sense pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable clamps
xcbn ibn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbp ibp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgp gp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcgn gn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcap vpab en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcan vnab en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends column_amp
