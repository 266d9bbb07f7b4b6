iseline-column, field-sequential sub-frames with a set change before every line
.include benches/channel.spice
.include benches/sequencer_core.spice
.param t0=20u frame=44.8u tr=2n
.include benches/stimulus.spice

* nine one-line sub-frames, R+ G- B+ R- G+ B- R+ G- B+, each line the first after its set change.
* The colour input is sampled with each vsync, so sub-frame k's colour is set up half a line before
* the vsync that ends sub-frame k-1. The codes latched are 0 0 0 0 0 0 3 3 8; with the inversion the
* written codes are 0 15 0 15 0 15 3 12 8, so every set writes both ends of its range, where the sets
* differ most, and every transfer swings the electrode across most of its range.
vmode mode_s 0 {vddl}
vcolour0 colour0_s 0 pwl(0 0
+ {t0+10u} 0 {t0+10u+tr} {vddl}
+ {t0+frame+10u} {vddl} {t0+frame+10u+tr} 0
+ {t0+3*frame+10u} 0 {t0+3*frame+10u+tr} {vddl}
+ {t0+4*frame+10u} {vddl} {t0+4*frame+10u+tr} 0
+ {t0+6*frame+10u} 0 {t0+6*frame+10u+tr} {vddl}
+ {t0+7*frame+10u} {vddl} {t0+7*frame+10u+tr} 0)
vcolour1 colour1_s 0 pwl(0 0
+ {t0+frame+10u} 0 {t0+frame+10u+tr} {vddl}
+ {t0+2*frame+10u} {vddl} {t0+2*frame+10u+tr} 0
+ {t0+4*frame+10u} 0 {t0+4*frame+10u+tr} {vddl}
+ {t0+5*frame+10u} {vddl} {t0+5*frame+10u+tr} 0
+ {t0+7*frame+10u} 0 {t0+7*frame+10u+tr} {vddl})
vcode0 code0_s 0 pwl(0 0
+ {t0+6*frame-5u} 0 {t0+6*frame-5u+tr} {vddl}
+ {t0+8*frame-5u} {vddl} {t0+8*frame-5u+tr} 0)
vcode1 code1_s 0 pwl(0 0
+ {t0+6*frame-5u} 0 {t0+6*frame-5u+tr} {vddl}
+ {t0+8*frame-5u} {vddl} {t0+8*frame-5u+tr} 0)
vcode2 code2_s 0 0
vcode3 code3_s 0 pwl(0 0 {t0+8*frame-5u} 0 {t0+8*frame-5u+tr} {vddl})

* trtol 2, as in the codes bench, and a 200 ns step
.option trtol=2
.control
set num_threads=1
save electrode vcom vref0 vref4 set_red set_green set_blue
tran 10n 422.5u 0 200n
echo "frame electrode vcom vref0_writeoff vref4_writeoff red_writeoff green_writeoff blue_writeoff" > colour.txt
let k = 0
while k < 9
  let start = 20u + k * 44.8u
  let t_writeoff = start + 17.4u
  let t_held = start + 43.5u
  meas tran e find v(electrode) at=$&t_held
  meas tran c find v(vcom) at=$&t_held
  meas tran v0 find v(vref0) at=$&t_writeoff
  meas tran v4 find v(vref4) at=$&t_writeoff
  meas tran sr find v(set_red) at=$&t_writeoff
  meas tran sg find v(set_green) at=$&t_writeoff
  meas tran sb find v(set_blue) at=$&t_writeoff
  echo "$&k $&e $&c $&v0 $&v4 $&sr $&sg $&sb" >> colour.txt
  let k = k + 1
end
wrdata colour_wave.txt v(electrode) v(vref0) v(vref4) v(set_red) v(set_green) v(set_blue)
.endc
.end
