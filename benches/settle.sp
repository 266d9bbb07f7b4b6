iseline-column, full-scale steps of the column loop
.include benches/channel.spice
.param t0=20u frame=44.8u tr=2n
.include benches/stimulus.spice

* monochrome, the red set
vmode mode_s 0 0
vcolour0 colour0_s 0 0
vcolour1 colour1_s 0 0

* code 0 in every frame: frames latched while pol is high write the lowest level, 0.95 V, and the
* inverted frames between them the highest, 2.85 V, so the second and third programs are the
* full-scale step up and the full-scale step down
vcode0 code0_s 0 0
vcode1 code1_s 0 0
vcode2 code2_s 0 0
vcode3 code3_s 0 0

* the xspice bridges of the sequencer cut trtol to 1 for the whole circuit; 2 keeps the readback
* within 0.005 mV of the trtol 1 run at tt. A 40 ns step moved it by 0.17 mV, so the 5 ns step stays.
.control
set num_threads=1
set xtrtol=2
save xchan.sense xchan.write xchan.rd
tran 5n 155u
wrdata settle_wave.txt v(xchan.sense) v(xchan.write) v(xchan.rd)
.endc
.end
