iseline-column, lowest, middle and highest levels under mismatch
.include benches/channel.spice
.include benches/sequencer_core.spice
.param t0=20u frame=44.8u tr=2n
.include benches/stimulus.spice

* monochrome, the red set
vmode mode_s 0 0
vcolour0 colour0_s 0 0
vcolour1 colour1_s 0 0

* codes 15, 8 and 0; frame 1 is latched while pol is low and inverted, so the written levels are
* 2.85, 1.85 and 0.95 V, the highest, a middle and the lowest, each judged against its VCOM
vcode0 code0_s 0 pwl(0 {vddl} {t0+frame-5u} {vddl} {t0+frame-5u+tr} 0)
vcode1 code1_s 0 pwl(0 {vddl} {t0+frame-5u} {vddl} {t0+frame-5u+tr} 0)
vcode2 code2_s 0 pwl(0 {vddl} {t0+frame-5u} {vddl} {t0+frame-5u+tr} 0)
vcode3 code3_s 0 pwl(0 {vddl} {t0+2*frame-5u} {vddl} {t0+2*frame-5u+tr} 0)

* ngspice's own trtol (7), chgtol 1e-13 and a 200 ns step keep every electrode within 0.06 mV of trtol 2
* and a 40 ns step at slow, in two fifths of the steps. The deck measures no supply current, whose
* averages need the default chgtol.
.option chgtol=1e-13
.control
set num_threads=1
save electrode vcom
tran 10n 153.5u 0 200n
echo "frame electrode vcom" > mismatch.txt
let k = 0
while k < 3
  let t_held = 20u + k * 44.8u + 43.5u
  meas tran e find v(electrode) at=$&t_held
  meas tran c find v(vcom) at=$&t_held
  echo "$&k $&e $&c" >> mismatch.txt
  let k = k + 1
end
.endc
.end
