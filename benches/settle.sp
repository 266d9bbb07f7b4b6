iseline-column, full-scale steps of the column loop
.include benches/channel.spice
.include benches/sequencer_core.spice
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

* the readback moves by tenths of a mV with the truncation error allowed: trtol 1 and a 10 ns step keep
* it within 0.01 mV of a 5 ns step, where trtol 2 reads 0.08 mV lower. The deck ends after the last
* program that it judges.
.option trtol=1
.control
set num_threads=1
save xchan.sense xchan.write xchan.rd
tran 5n 128u 0 10n
wrdata settle_wave.txt v(xchan.sense) v(xchan.write) v(xchan.rd)
.endc
.end
