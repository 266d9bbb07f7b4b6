iseline-column, sixteen one-line frames
.include benches/channel.spice
.param t0=20u frame=44.8u tr=2n
.include benches/stimulus.spice

* the codes of frames latched while pol is low are inverted, so the written levels run through all
* sixteen, one a frame, and each frame is judged against the VCOM that follows its transfer
* codes 15 1 13 3 11 5 9 7 7 9 5 11 3 13 1 15
vcode0 code0_s 0 {vddl}
vcode1 code1_s 0 pwl(0 {vddl}
+ {t0+1*frame-5u} {vddl} {t0+1*frame-5u+tr} 0
+ {t0+3*frame-5u} 0 {t0+3*frame-5u+tr} {vddl}
+ {t0+5*frame-5u} {vddl} {t0+5*frame-5u+tr} 0
+ {t0+7*frame-5u} 0 {t0+7*frame-5u+tr} {vddl}
+ {t0+9*frame-5u} {vddl} {t0+9*frame-5u+tr} 0
+ {t0+11*frame-5u} 0 {t0+11*frame-5u+tr} {vddl}
+ {t0+13*frame-5u} {vddl} {t0+13*frame-5u+tr} 0
+ {t0+15*frame-5u} 0 {t0+15*frame-5u+tr} {vddl})
vcode2 code2_s 0 pwl(0 {vddl}
+ {t0+1*frame-5u} {vddl} {t0+1*frame-5u+tr} 0
+ {t0+2*frame-5u} 0 {t0+2*frame-5u+tr} {vddl}
+ {t0+3*frame-5u} {vddl} {t0+3*frame-5u+tr} 0
+ {t0+5*frame-5u} 0 {t0+5*frame-5u+tr} {vddl}
+ {t0+6*frame-5u} {vddl} {t0+6*frame-5u+tr} 0
+ {t0+7*frame-5u} 0 {t0+7*frame-5u+tr} {vddl}
+ {t0+9*frame-5u} {vddl} {t0+9*frame-5u+tr} 0
+ {t0+10*frame-5u} 0 {t0+10*frame-5u+tr} {vddl}
+ {t0+11*frame-5u} {vddl} {t0+11*frame-5u+tr} 0
+ {t0+13*frame-5u} 0 {t0+13*frame-5u+tr} {vddl}
+ {t0+14*frame-5u} {vddl} {t0+14*frame-5u+tr} 0
+ {t0+15*frame-5u} 0 {t0+15*frame-5u+tr} {vddl})
vcode3 code3_s 0 pwl(0 {vddl}
+ {t0+1*frame-5u} {vddl} {t0+1*frame-5u+tr} 0
+ {t0+2*frame-5u} 0 {t0+2*frame-5u+tr} {vddl}
+ {t0+3*frame-5u} {vddl} {t0+3*frame-5u+tr} 0
+ {t0+4*frame-5u} 0 {t0+4*frame-5u+tr} {vddl}
+ {t0+5*frame-5u} {vddl} {t0+5*frame-5u+tr} 0
+ {t0+6*frame-5u} 0 {t0+6*frame-5u+tr} {vddl}
+ {t0+7*frame-5u} {vddl} {t0+7*frame-5u+tr} 0
+ {t0+9*frame-5u} 0 {t0+9*frame-5u+tr} {vddl}
+ {t0+10*frame-5u} {vddl} {t0+10*frame-5u+tr} 0
+ {t0+11*frame-5u} 0 {t0+11*frame-5u+tr} {vddl}
+ {t0+12*frame-5u} {vddl} {t0+12*frame-5u+tr} 0
+ {t0+13*frame-5u} 0 {t0+13*frame-5u+tr} {vddl}
+ {t0+14*frame-5u} {vddl} {t0+14*frame-5u+tr} 0
+ {t0+15*frame-5u} 0 {t0+15*frame-5u+tr} {vddl})

.control
set num_threads=1
save electrode vcom xchan.vdac xchan.write xchan.sense vdda#branch vddl#branch v.xchan.xcol.vfollow#branch
tran 10n 737u
echo "frame electrode vcom vdac_sample vdac_writeoff follower_a" > codes.txt
let k = 0
while k < 16
  let start = 20u + k * 44.8u
  let t_sample = start + 5.4u
  let t_writeoff = start + 17.4u
  let t_held = start + 43.5u
  meas tran e find v(electrode) at=$&t_held
  meas tran c find v(vcom) at=$&t_held
  meas tran ds find v(xchan.vdac) at=$&t_sample
  meas tran dw find v(xchan.vdac) at=$&t_writeoff
  meas tran fa find v.xchan.xcol.vfollow#branch at=$&t_writeoff
  echo "$&k $&e $&c $&ds $&dw $&fa" >> codes.txt
  let k = k + 1
end
meas tran ia avg i(vdda) from=20u to=737u
meas tran il avg i(vddl) from=20u to=737u
echo "vdda_a vddl_a" > codes_supply.txt
echo "$&ia $&il" >> codes_supply.txt
wrdata codes_wave.txt v(electrode) v(xchan.write) v(xchan.sense) v(xchan.vdac)
.endc
.end
