segment selector alone on the reference bus, selects stepped through the four segments up and down
.param tr=5n

vdda vdda 0 {vdd}

* reference bus, one channel's share of 320
vr0 r0 0 0.9
vr1 r1 0 1.3
vr2 r2 0 1.9
vr3 r3 0 2.5
vr4 r4 0 2.9
rb0 r0 vref0 10k
rb1 r1 vref1 10k
rb2 r2 vref2 10k
rb3 r3 vref3 10k
rb4 r4 vref4 10k
cb0 vref0 0 2p
cb1 vref1 0 2p
cb2 vref2 0 2p
cb3 vref3 0 2p
cb4 vref4 0 2p

* 5 v selects, 2 us a segment: 0 1 2 3 2 1 0 with each change in one 5 ns edge, then every segment
* in turn switched off for 1 us and on again, where the outputs float and keep the turn-off charge
vs0 sel0 0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0 12u 0 {12u+tr} {vdd} 14u {vdd} {14u+tr} 0)
vs0b sel0_b 0 pwl(0 0 2u 0 {2u+tr} {vdd} 12u {vdd} {12u+tr} 0 14u 0 {14u+tr} {vdd})
vs1 sel1 0 pwl(0 0 2u 0 {2u+tr} {vdd} 4u {vdd} {4u+tr} 0 10u 0 {10u+tr} {vdd} 12u {vdd} {12u+tr} 0
+ 15u 0 {15u+tr} {vdd} 17u {vdd} {17u+tr} 0)
vs1b sel1_b 0 pwl(0 {vdd} 2u {vdd} {2u+tr} 0 4u 0 {4u+tr} {vdd} 10u {vdd} {10u+tr} 0 12u 0 {12u+tr} {vdd}
+ 15u {vdd} {15u+tr} 0 17u 0 {17u+tr} {vdd})
vs2 sel2 0 pwl(0 0 4u 0 {4u+tr} {vdd} 6u {vdd} {6u+tr} 0 8u 0 {8u+tr} {vdd} 10u {vdd} {10u+tr} 0
+ 18u 0 {18u+tr} {vdd} 20u {vdd} {20u+tr} 0)
vs2b sel2_b 0 pwl(0 {vdd} 4u {vdd} {4u+tr} 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0 10u 0 {10u+tr} {vdd}
+ 18u {vdd} {18u+tr} 0 20u 0 {20u+tr} {vdd})
vs3 sel3 0 pwl(0 0 6u 0 {6u+tr} {vdd} 8u {vdd} {8u+tr} 0 21u 0 {21u+tr} {vdd} 23u {vdd} {23u+tr} 0)
vs3b sel3_b 0 pwl(0 {vdd} 6u {vdd} {6u+tr} 0 8u 0 {8u+tr} {vdd} 21u {vdd} {21u+tr} 0 23u 0 {23u+tr} {vdd})

xsel vref0 vref1 vref2 vref3 vref4 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b vlo vhi vdda 0 segment_selector

* dac stand-in: 1 pF on each output, about one 22 um plate of the ladder, and the same on both so that
* their charge steps compare; the loads are read through their own ammeters
vmlo vlo lo_load 0
vmhi vhi hi_load 0
clo lo_load 0 1p
chi hi_load 0 1p

.control
set num_threads=1
set rndseed=1
save v(vlo) v(vhi) v(r0) v(r1) v(r2) v(r3) v(r4) i(vmlo) i(vmhi)
tran 1n 24u 0 10n

* references as the sources hold them
meas tran ref0 find v(r0) at=1u
meas tran ref1 find v(r1) at=1u
meas tran ref2 find v(r2) at=1u
meas tran ref3 find v(r3) at=1u
meas tran ref4 find v(r4) at=1u
compose refs values $&ref0 $&ref1 $&ref2 $&ref3 $&ref4

* settled outputs 1 us after every change that turns a segment on. The table holds their errors, since
* echo gives six digits, a microvolt at these levels
compose changes values 2u 4u 6u 8u 10u 12u 15u 18u 21u
compose chosen values 1 2 3 2 1 0 1 2 3
echo "time segment error_lo error_hi" > selector_settled.txt
let k = 0
while k < length(changes)
  let judged = changes[k] + 1u
  let m = chosen[k]
  meas tran lo find v(vlo) at=$&judged
  meas tran hi find v(vhi) at=$&judged
  let error_lo = lo - refs[m]
  let error_hi = hi - refs[m + 1]
  echo "$&judged $&m $&error_lo $&error_hi" >> selector_settled.txt
  let k = k + 1
end

* charge into each load across a turn-off, from 20 ns before the edge to 200 ns after it
compose offs values 14u 17u 20u 23u
compose released values 0 1 2 3
echo "time segment charge_lo charge_hi" > selector_steps.txt
let k = 0
while k < length(offs)
  let edge = offs[k]
  let before = edge - 20n
  let after = edge + 200n
  let m = released[k]
  meas tran qlo integ i(vmlo) from=$&before to=$&after
  meas tran qhi integ i(vmhi) from=$&before to=$&after
  echo "$&edge $&m $&qlo $&qhi" >> selector_steps.txt
  let k = k + 1
end
.endc
.end
