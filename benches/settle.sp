iseline-column, full-scale steps of the column loop
.include benches/channel.spice
.param t0=20u frame=44.8u tr=2n
.include benches/stimulus.spice

* frames write levels 0, 15 and 0 with codes 15, 15 and 0
vcode0 code0_s 0 pwl(0 {vddl} {t0+2*frame-5u} {vddl} {t0+2*frame-5u+tr} 0)
vcode1 code1_s 0 pwl(0 {vddl} {t0+2*frame-5u} {vddl} {t0+2*frame-5u+tr} 0)
vcode2 code2_s 0 pwl(0 {vddl} {t0+2*frame-5u} {vddl} {t0+2*frame-5u+tr} 0)
vcode3 code3_s 0 pwl(0 {vddl} {t0+2*frame-5u} {vddl} {t0+2*frame-5u+tr} 0)

.control
set num_threads=1
save xchan.sense xchan.write xchan.rd
tran 5n 155u
wrdata settle_wave.txt v(xchan.sense) v(xchan.write) v(xchan.rd)
.endc
.end
