.param seg=0 bit=0 tr=5n
.param vlo_level={seg==0 ? 0.9 : seg==1 ? 1.3 : seg==2 ? 1.9 : 2.5}
.param vhi_level={seg==0 ? 1.3 : seg==1 ? 1.9 : seg==2 ? 2.5 : 2.9}

vdda vdda 0 {vdd}

* segment ends held ideal, so that only the ladder and its load set the weights
vlo vlo 0 {vlo_level}
vhi vhi 0 {vhi_level}

* 5 v phases as the sequencer's line: reset to 4.25 us, the one bit 125 ns later (bit 0 leaves every
* plate at vlo), held 2 us
vrst rst 0 pwl(0 {vdd} 4.25u {vdd} {4.25u+tr} 0)
vrstb rst_b 0 pwl(0 0 4.25u 0 {4.25u+tr} {vdd})
vb0 b0 0 pwl(0 0 4.375u 0 {4.375u+tr} {vdd*(bit==1)})
vb0b b0_b 0 pwl(0 {vdd} 4.375u {vdd} {4.375u+tr} {vdd*(bit!=1)})
vb1 b1 0 pwl(0 0 4.375u 0 {4.375u+tr} {vdd*(bit==2)})
vb1b b1_b 0 pwl(0 {vdd} 4.375u {vdd} {4.375u+tr} {vdd*(bit!=2)})
vb2 b2 0 pwl(0 0 4.375u 0 {4.375u+tr} {vdd*(bit==3)})
vb2b b2_b 0 pwl(0 {vdd} 4.375u {vdd} {4.375u+tr} {vdd*(bit!=3)})

xdac vlo vhi b0 b1 b2 b0_b b1_b b2_b rst rst_b vdac vdda 0 c2c_dac

.control
set num_threads=1
save vdac vlo vhi
echo "seg bit vlo vhi vdac" > dac_weights.txt
let m = 0
while m < 4
  let k = 0
  while k < 4
    alterparam seg = $&m
    alterparam bit = $&k
    reset
    tran 5n 6.4u
    meas tran vend find v(vdac) at=6.35u
    meas tran vloend find v(vlo) at=6.35u
    meas tran vhiend find v(vhi) at=6.35u
    echo "$&m $&k $&vloend $&vhiend $&vend" >> dac_weights.txt
    let k = k + 1
  end
  let m = m + 1
end
.endc
