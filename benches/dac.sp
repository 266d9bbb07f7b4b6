segment selector and c-2c dac, sixteen codes
.param code=0
.param seg={floor(code/4)}
.param bit1={code-2*floor(code/2)}
.param bit2={floor(code/2)-2*floor(code/4)}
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

* 5 v phases: reset 0.1-1.0 us, bits from 1.125 us
vrst rst 0 pwl(0 0 0.1u 0 {0.1u+tr} {vdd} 1u {vdd} {1u+tr} 0)
vrstb rst_b 0 pwl(0 {vdd} 0.1u {vdd} {0.1u+tr} 0 1u 0 {1u+tr} {vdd})
vb0 b0 0 pwl(0 0 1.125u 0 {1.125u+tr} {vdd})
vb0b b0_b 0 pwl(0 {vdd} 1.125u {vdd} {1.125u+tr} 0)
vb1 b1 0 pwl(0 0 1.125u 0 {1.125u+tr} {vdd*bit1})
vb1b b1_b 0 pwl(0 {vdd} 1.125u {vdd} {1.125u+tr} {vdd*(1-bit1)})
vb2 b2 0 pwl(0 0 1.125u 0 {1.125u+tr} {vdd*bit2})
vb2b b2_b 0 pwl(0 {vdd} 1.125u {vdd} {1.125u+tr} {vdd*(1-bit2)})
vs0 sel0 0 {vdd*(seg==0)}
vs1 sel1 0 {vdd*(seg==1)}
vs2 sel2 0 {vdd*(seg==2)}
vs3 sel3 0 {vdd*(seg==3)}
vs0b sel0_b 0 {vdd*(seg!=0)}
vs1b sel1_b 0 {vdd*(seg!=1)}
vs2b sel2_b 0 {vdd*(seg!=2)}
vs3b sel3_b 0 {vdd*(seg!=3)}

xsel vref0 vref1 vref2 vref3 vref4 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b vlo vhi vdda 0 segment_selector
xdac vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda 0 c2c_dac

* amplifier input stand-in
cin vdac 0 60f

.control
set num_threads=1
save vdac
echo "code vdac" > dac_levels.txt
let k = 0
while k < 16
  alterparam code = $&k
  reset
  tran 2n 2.2u
  meas tran vend find v(vdac) at=2.1u
  echo "$&k $&vend" >> dac_levels.txt
  let k = k + 1
end
.endc
.end
