* column amplifier
.subckt column_amp inp sense out fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b ibn ibp vsink vdda vss

* bias references, 1 uA each
xmbn ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmbp ibp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate biases, 0.5 uA each
* weak diodes set vcp and vcn one saturation voltage beyond the cascodes' own vgs
xmcpd vcp vcp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.6 l=10 ad=0.17 as=0.17 pd=1.78 ps=1.78
xmcpi vcp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmcnd vcn vcn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=10 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmcni vcn ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos input pair, 15 um2 each for matching
xtn tn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm1 a2 inp tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58
xm2 a1 inn tn vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=10 ad=0.44 as=0.44 pd=3.58 ps=3.58

* pmos input pair, 32 um2 each, body on the common source
xtp tp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm3 b2 inp tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 b1 inn tp tp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58

* folding sources, 1.5 uA
xm5 a1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm6 a2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=10 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm7 xl_p vcp a1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm8 gp vcp a2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* floating class-ab control, left copy keeps the branches alike
xm13 xl_n vpab xl_p vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm14 xl_p vnab xl_n vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm15 gn vpab gp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm16 gp vnab gn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* summing mirror with cascodes
xm11 xl_n vcn b1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm12 gn vcn b2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 b1 xl_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm10 b2 xl_n vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=10 ad=0.87 as=0.87 pd=6.58 ps=6.58

* class-ab bias stacks, 0.5 uA, output devices at four times this
xrp1 rp rp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xrp2 vpab vpab rp vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrps vpab ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrn1 rn rn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn2 vnab vnab rn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrns vnab ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage
xop out gp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xon out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* miller compensation, split over both gates, nulling resistors near 50k
xrz1 out cz1 vss sky130_fd_pr__res_high_po w=0.69 l=100
xrz2 out cz2 vss sky130_fd_pr__res_high_po w=0.69 l=100
xcc1 gp cz1 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xcc2 gn cz2 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* slew boost up: sinks at b2 once inn sits well below inp
* the threshold device swallows the narrow side's quiescent share, so the boost adds no small-signal gm
xbut bu ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu1 du inn bu bu sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbu2 vss inp bu bu sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbuh du ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbud du du vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbuo b2 du vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* slew boost down: sources into a2 once inp sits well below inn
xbdt bd ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=10 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd1 dd inp bd bd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbd2 vss inn bd bd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbdh dd ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=20 ad=0.15 as=0.15 pd=1.58 ps=1.58
xbdd dd dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbdo pd dd vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbpd pd pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xbpo a2 pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* replica follower in its own p-well, wide so that it drops about 150 mV less than the pixel's
xrep vdda out rep rep sky130_fd_pr__nfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
xrsk rep vsink rse vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
xrse rse en vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* inverting input selector
xtrn rep fb_rep inn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtrp rep fb_rep_b inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtsn sense fb_sen inn vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtsp sense fb_sen_b inn vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sense-line pre-discharge
xpre sense pre vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* disable clamps
xcbn ibn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcbp ibp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgp gp en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcgn gn en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcap vpab en vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
xcan vnab en_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends column_amp
