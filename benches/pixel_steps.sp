pixel switch steps on C1 and C2 at the lowest, middle and highest levels

.include ../cells/pixel.spice

.param vh = {vdd}
.param tedge = 20n

* supplies
vvddp vddp 0 {vh}

* three pixels on one row, each programmed to its own level
xlow write_low sense_low electrode_low wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel
xmiddle write_middle sense_middle electrode_middle wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel
xhigh write_high sense_high electrode_high wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel

* row drivers, 20 ns edges through the row line's 2.1 kohm into 1 pF
* xf on until 0.5 us so that C2 starts from the follower, wr off at 2 us, rd off at 2.5 us,
* then one transfer from 4 to 10 us
vwr wr_drive 0 pwl(0 {vh} 2u {vh} {2u+tedge} 0)
vwr_b wr_b_drive 0 pwl(0 0 2u 0 {2u+tedge} {vh})
vrd rd_drive 0 pwl(0 {vh} 2.5u {vh} {2.5u+tedge} 0)
vrd_b rd_b_drive 0 pwl(0 0 2.5u 0 {2.5u+tedge} {vh})
vxf xf_drive 0 pwl(0 {vh} 0.5u {vh} {0.5u+tedge} 0 4u 0 {4u+tedge} {vh} 10u {vh} {10u+tedge} 0)
vxf_b xf_b_drive 0 pwl(0 0 0.5u 0 {0.5u+tedge} {vh} 4u {vh} {4u+tedge} 0 10u 0 {10u+tedge} {vh})
rwr wr_drive wr 2.1k
rwr_b wr_b_drive wr_b 2.1k
rrd rd_drive rd 2.1k
rrd_b rd_b_drive rd_b 2.1k
rxf xf_drive xf 2.1k
rxf_b xf_b_drive xf_b 2.1k
cwr wr 0 1p
cwr_b wr_b 0 1p
crd rd 0 1p
crd_b rd_b 0 1p
cxf xf 0 1p
cxf_b xf_b 0 1p

* sink bias, 0.45 uA into a copy of the pixel's sink, on for the whole run
isink vddp nsink 0.45u
xsink_diode nsink nsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
cnsink nsink 0 1.3p

* write lines from the column amplifier through the column wire, levels set by the operating points below
vwrite_low write_low_drive 0 dc 1.6
vwrite_middle write_middle_drive 0 dc 2.5
vwrite_high write_high_drive 0 dc 3.5
rwrite_low write_low_drive write_low 1k
rwrite_middle write_middle_drive write_middle 1k
rwrite_high write_high_drive write_high 1k
cwrite_low write_low 0 1p
cwrite_middle write_middle 0 1p
cwrite_high write_high 0 1p

* sense lines
csense_low sense_low 0 1.3p
csense_middle sense_middle 0 1.3p
csense_high sense_high 0 1.3p

* liquid crystal to a quiet vcom
vvcom vcom 0 1.9
clc_low electrode_low vcom 10f
clc_middle electrode_middle vcom 10f
clc_high electrode_high vcom 10f

.control
set num_threads=1
set rndseed=1

* three operating points move each write level until the follower's source sits on its target
let target_low = 0.95
let target_middle = 1.9
let target_high = 2.85
let pass = 0
while pass < 3
  op
  let write_low = v(write_low_drive) + target_low - v(xlow.fs)
  let write_middle = v(write_middle_drive) + target_middle - v(xmiddle.fs)
  let write_high = v(write_high_drive) + target_high - v(xhigh.fs)
  alter vwrite_low dc = $&write_low
  alter vwrite_middle dc = $&write_middle
  alter vwrite_high dc = $&write_high
  let pass = pass + 1
end

save v(wr) v(xf) v(xlow.c1) v(xlow.fs) v(electrode_low) v(xmiddle.c1) v(xmiddle.fs) v(electrode_middle)
+ v(xhigh.c1) v(xhigh.fs) v(electrode_high)
tran 1n 12u 0 5n
wrdata pixel_steps.txt v(wr) v(xf) v(xlow.c1) v(xlow.fs) v(electrode_low) v(xmiddle.c1) v(xmiddle.fs)
+ v(electrode_middle) v(xhigh.c1) v(xhigh.fs) v(electrode_high)
.endc

.end
