iseline-column, seventeen one-line frames through every level
.include benches/channel.spice
.include benches/sequencer_core.spice
.param t0=20u frame=44.8u tr=2n
.include benches/stimulus.spice

* monochrome, the red set. The red set is the specification's and reaches furthest: the green and blue
* levels lie between its ends, each within 56 mV of one of its sixteen, on segments no wider than its
* own, so its codes bound the error of the DAC's weights and of the loop over the range. The colour
* bench writes both ends of every set through the whole channel.
vmode mode_s 0 0
vcolour0 colour0_s 0 0
vcolour1 colour1_s 0 0

* the codes write the electrode levels 0 15 0 14 1 13 2 12 3 11 4 10 5 9 6 8 7, each judged against
* the VCOM that follows its transfer: every level once after a full-swing first pair, and every transfer
* moves the electrode across most of the range, so an error that follows the previous level shows.
* Only codes 0 to 7 are latched, and the selector and DAC still see every level, because the sequencer
* inverts the codes of alternate frames.
* codes 0 0 0 1 1 2 2 3 3 4 4 5 5 6 6 7 7
vcode0 code0_s 0 pwl(0 0
+ {t0+3*frame-5u} 0 {t0+3*frame-5u+tr} {vddl}
+ {t0+5*frame-5u} {vddl} {t0+5*frame-5u+tr} 0
+ {t0+7*frame-5u} 0 {t0+7*frame-5u+tr} {vddl}
+ {t0+9*frame-5u} {vddl} {t0+9*frame-5u+tr} 0
+ {t0+11*frame-5u} 0 {t0+11*frame-5u+tr} {vddl}
+ {t0+13*frame-5u} {vddl} {t0+13*frame-5u+tr} 0
+ {t0+15*frame-5u} 0 {t0+15*frame-5u+tr} {vddl})
vcode1 code1_s 0 pwl(0 0
+ {t0+5*frame-5u} 0 {t0+5*frame-5u+tr} {vddl}
+ {t0+9*frame-5u} {vddl} {t0+9*frame-5u+tr} 0
+ {t0+13*frame-5u} 0 {t0+13*frame-5u+tr} {vddl})
vcode2 code2_s 0 pwl(0 0
+ {t0+9*frame-5u} 0 {t0+9*frame-5u+tr} {vddl})
vcode3 code3_s 0 0

* trtol 2 keeps every electrode figure within 0.03 mV of a 10 ns, trtol 1 run at tt. A 200 ns step
* leaves the power windows' averages tens of nA off, so the step stays at 40 ns.
.option trtol=2
.control
set num_threads=1
save electrode vcom xchan.vdac xchan.write xchan.sense vdda#branch vddl#branch vddp#branch v.xchan.xcol.vfollow#branch
save v.xchan.vprobe_selector#branch v.xchan.vprobe_dac#branch v.xchan.vprobe_amplifier#branch
+ v.xchan.vprobe_code#branch v.xchan.vprobe_shared#branch v.xchan.vprobe_bias_leg#branch vprobe_reference#branch
+ v.xchan.vprobe_row#branch v.xchan.vprobe_column#branch v.xchan.vprobe_shifters#branch v.xchan.vprobe_sequencer#branch
tran 10n 782u 0 40n
echo "frame electrode vcom vdac_sample vdac_writeoff follower_a vddp_line_a vddp_blank_a" > codes.txt
let k = 0
while k < 17
  let start = 20u + k * 44.8u
  let t_sample = start + 5.4u
  let t_writeoff = start + 17.4u
  let t_held = start + 43.5u
  let t_blank = start + 22.4u
  let t_next = start + 44.8u
  meas tran e find v(electrode) at=$&t_held
  meas tran c find v(vcom) at=$&t_held
  meas tran ds find v(xchan.vdac) at=$&t_sample
  meas tran dw find v(xchan.vdac) at=$&t_writeoff
  meas tran fa find v.xchan.xcol.vfollow#branch at=$&t_writeoff
  meas tran pl avg i(vddp) from=$&start to=$&t_blank
  meas tran pb avg i(vddp) from=$&t_blank to=$&t_next
  echo "$&k $&e $&c $&ds $&dw $&fa $&pl $&pb" >> codes.txt
  let k = k + 1
end
meas tran ia avg i(vdda) from=20u to=782u
meas tran il avg i(vddl) from=20u to=782u
echo "vdda_a vddl_a" > codes_supply.txt
echo "$&ia $&il" >> codes_supply.txt

* block currents for the power partition, averaged over windows: 0 with enable low before the first
* line, then in each frame 1 the line, 2 the blanking with its transfer, 3 the idle end of the blanking
echo "frame window from to selector dac amplifier code shared bias_leg reference row column shifters sequencer vdda vddp vddl" > codes_power.txt
let k = -1
let w = 0
let from = 0.1u
let to = 0.45u
while k < 17
  meas tran a1 avg v.xchan.vprobe_selector#branch from=$&from to=$&to
  meas tran a2 avg v.xchan.vprobe_dac#branch from=$&from to=$&to
  meas tran a3 avg v.xchan.vprobe_amplifier#branch from=$&from to=$&to
  meas tran a4 avg v.xchan.vprobe_code#branch from=$&from to=$&to
  meas tran a5 avg v.xchan.vprobe_shared#branch from=$&from to=$&to
  meas tran a6 avg v.xchan.vprobe_bias_leg#branch from=$&from to=$&to
  meas tran a7 avg vprobe_reference#branch from=$&from to=$&to
  meas tran a8 avg v.xchan.vprobe_row#branch from=$&from to=$&to
  meas tran a9 avg v.xchan.vprobe_column#branch from=$&from to=$&to
  meas tran a10 avg v.xchan.vprobe_shifters#branch from=$&from to=$&to
  meas tran a11 avg v.xchan.vprobe_sequencer#branch from=$&from to=$&to
  meas tran sa avg i(vdda) from=$&from to=$&to
  meas tran sp avg i(vddp) from=$&from to=$&to
  meas tran sl avg i(vddl) from=$&from to=$&to
  echo "$&k $&w $&from $&to $&a1 $&a2 $&a3 $&a4 $&a5 $&a6 $&a7 $&a8 $&a9 $&a10 $&a11 $&sa $&sp $&sl" >> codes_power.txt
  let w = w + 1
  if w = 4
    let w = 1
  end
  if w = 1
    let k = k + 1
  end
  let start = 20u + k * 44.8u
  let from = start
  let to = start + 22.4u
  if w = 2
    let from = start + 22.4u
    let to = start + 44.8u
  end
  if w = 3
    let from = start + 41.4u
    let to = start + 44.4u
  end
end
wrdata codes_wave.txt v(electrode) v(xchan.write) v(xchan.sense) v(xchan.vdac)
.endc
.end
