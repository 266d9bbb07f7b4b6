pixel switch steps and transfer memory for the channel model, full-swing transfers

.include ../cells/pixel.spice

.param vh = {vdd}
.param tedge = 20n
.param old_low = 1.6 old_middle = 2.5 old_high = 3.5
.param new_low = 1.6 new_middle = 2.5 new_high = 3.5

* supplies
vvddp vddp 0 {vh}

* four pixels on one row: each holds one level on C2 and is then written and transferred to another
* (low after high, high after low, middle after low, middle after high)
xlh write_lh sense_lh electrode_lh wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel
xhl write_hl sense_hl electrode_hl wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel
xml write_ml sense_ml electrode_ml wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel
xmh write_mh sense_mh electrode_mh wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel

* three probe pixels, written and read for ever, find each level's write voltage
xplow write_plow sense_plow electrode_plow vddp 0 vddp 0 vddp 0 nsink vddp 0 pixel
xpmiddle write_pmiddle sense_pmiddle electrode_pmiddle vddp 0 vddp 0 vddp 0 nsink vddp 0 pixel
xphigh write_phigh sense_phigh electrode_phigh vddp 0 vddp 0 vddp 0 nsink vddp 0 pixel

* row drivers, 20 ns edges through the row line's 2.1 kohm into 1 pF
* the old level: written 0 to 2 us, read until 2.5 us, transferred 3 to 9 us
* the new level: written 10 to 14 us, read until 14.5 us, transferred 16 to 22 us
vwr wr_drive 0 pwl(0 {vh} 2u {vh} {2u+tedge} 0 10u 0 {10u+tedge} {vh} 14u {vh} {14u+tedge} 0)
vwr_b wr_b_drive 0 pwl(0 0 2u 0 {2u+tedge} {vh} 10u {vh} {10u+tedge} 0 14u 0 {14u+tedge} {vh})
vrd rd_drive 0 pwl(0 {vh} 2.5u {vh} {2.5u+tedge} 0 10u 0 {10u+tedge} {vh} 14.5u {vh} {14.5u+tedge} 0)
vrd_b rd_b_drive 0 pwl(0 0 2.5u 0 {2.5u+tedge} {vh} 10u {vh} {10u+tedge} 0 14.5u 0 {14.5u+tedge} {vh})
vxf xf_drive 0 pwl(0 0 3u 0 {3u+tedge} {vh} 9u {vh} {9u+tedge} 0 16u 0 {16u+tedge} {vh} 22u {vh} {22u+tedge} 0)
vxf_b xf_b_drive 0 pwl(0 {vh} 3u {vh} {3u+tedge} 0 9u 0 {9u+tedge} {vh} 16u {vh} {16u+tedge} 0 22u 0 {22u+tedge} {vh})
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

* write lines from the column amplifier through the column wire, old level then new from 6 us
vwrite_lh write_lh_drive 0 pwl(0 {old_high} 6u {old_high} {6u+tedge} {new_low})
vwrite_hl write_hl_drive 0 pwl(0 {old_low} 6u {old_low} {6u+tedge} {new_high})
vwrite_ml write_ml_drive 0 pwl(0 {old_low} 6u {old_low} {6u+tedge} {new_middle})
vwrite_mh write_mh_drive 0 pwl(0 {old_high} 6u {old_high} {6u+tedge} {new_middle})
rwrite_lh write_lh_drive write_lh 1k
rwrite_hl write_hl_drive write_hl 1k
rwrite_ml write_ml_drive write_ml 1k
rwrite_mh write_mh_drive write_mh 1k
cwrite_lh write_lh 0 1p
cwrite_hl write_hl 0 1p
cwrite_ml write_ml 0 1p
cwrite_mh write_mh 0 1p
vprobe_low write_plow_drive 0 dc 1.6
vprobe_middle write_pmiddle_drive 0 dc 2.5
vprobe_high write_phigh_drive 0 dc 3.5
rprobe_low write_plow_drive write_plow 1k
rprobe_middle write_pmiddle_drive write_pmiddle 1k
rprobe_high write_phigh_drive write_phigh 1k

* sense lines, pulled to vss from 6 to 9.5 us as the amplifier's pre-discharge does before each line
vpre pre 0 pwl(0 0 6u 0 {6u+tedge} {vh} 9.5u {vh} {9.5u+tedge} 0)
xpre_lh sense_lh pre 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_hl sense_hl pre 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_ml sense_ml pre 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpre_mh sense_mh pre 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
csense_lh sense_lh 0 1.3p
csense_hl sense_hl 0 1.3p
csense_ml sense_ml 0 1.3p
csense_mh sense_mh 0 1.3p
csense_plow sense_plow 0 1.3p
csense_pmiddle sense_pmiddle 0 1.3p
csense_phigh sense_phigh 0 1.3p

* liquid crystal to a quiet vcom
vvcom vcom 0 1.9
clc_lh electrode_lh vcom 10f
clc_hl electrode_hl vcom 10f
clc_ml electrode_ml vcom 10f
clc_mh electrode_mh vcom 10f

.control
set num_threads=1
set rndseed=1

* operating points move each probe's write level until its follower's source sits on its target
let target_low = 0.95
let target_middle = 1.9
let target_high = 2.85
let pass = 0
while pass < 3
  op
  let write_low = v(write_plow_drive) + target_low - v(xplow.fs)
  let write_middle = v(write_pmiddle_drive) + target_middle - v(xpmiddle.fs)
  let write_high = v(write_phigh_drive) + target_high - v(xphigh.fs)
  alter vprobe_low dc = $&write_low
  alter vprobe_middle dc = $&write_middle
  alter vprobe_high dc = $&write_high
  let pass = pass + 1
end
alterparam old_low = $&write_low
alterparam old_high = $&write_high
alterparam new_low = $&write_low
alterparam new_middle = $&write_middle
alterparam new_high = $&write_high
reset

save v(wr) v(xf) v(xlh.c1) v(xlh.fs) v(electrode_lh) v(xhl.c1) v(xhl.fs) v(electrode_hl)
+ v(xml.c1) v(xml.fs) v(electrode_ml) v(xmh.c1) v(xmh.fs) v(electrode_mh)
tran 1n 24u 0 5n
wrdata model_pixel.txt v(wr) v(xf) v(xlh.c1) v(xlh.fs) v(electrode_lh) v(xhl.c1) v(xhl.fs) v(electrode_hl)
+ v(xml.c1) v(xml.fs) v(electrode_ml) v(xmh.c1) v(xmh.fs) v(electrode_mh)
.endc

.end
