pixel droop and C1 hold at 70 C, C2 and C1 at opposite extremes, both ways

.include ../cells/pixel.spice

.option gmin=1e-15
.param vh = {vdd}
.param tedge = 20n

* supplies
vvddp vddp 0 {vh}

* pixels: a holds the top level and gets the bottom one in C1, b the reverse
xa write_a sense_a electrode_a wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel
xb write_b sense_b electrode_b wr wr_b rd rd_b xf xf_b nsink vddp 0 pixel

* row drivers
* wr on 1 to 9 us for the level that is transferred, and 29 to 37 us for the opposite one
vwr wr_drive 0 pwl(0 0 1u 0 1.02u {vh} 9u {vh} 9.02u 0 29u 0 29.02u {vh} 37u {vh} 37.02u 0)
vwr_b wr_b_drive 0 pwl(0 {vh} 1u {vh} 1.02u 0 9u 0 9.02u {vh} 29u {vh} 29.02u 0 37u 0 37.02u {vh})
rwr wr_drive wr 2k
rwr_b wr_b_drive wr_b 2k
vrd rd_drive 0 0
vrd_b rd_b_drive 0 {vh}
rrd rd_drive rd 2k
rrd_b rd_b_drive rd_b 2k

* transfer, xf on 11 to 26 us
vxf xf_drive 0 pwl(0 0 11u 0 11.02u {vh} 26u {vh} 26.02u 0)
vxf_b xf_b_drive 0 pwl(0 {vh} 11u {vh} 11.02u 0 26u 0 26.02u {vh})
rxf xf_drive xf 2k
rxf_b xf_b_drive xf_b 2k

* sink bias from a diode of the pixel's own sink, 0.5 uA from 10 to 27 us for the transfer, from 28.5 to
* 37.5 us so that C1 is rewritten with the follower loaded as in program, and again from 5.4375 ms as the
* next transfer would. C1 is compared between the last two, because while the sink is off the follower's
* source floats and its gate capacitance moves C1 by tens of mV and back again.
isink vddp nsink pwl(0 0 10u 0 10.1u 0.5u 27u 0.5u 27.1u 0 28.5u 0 28.6u 0.5u 37.5u 0.5u 37.6u 0
+ 5.4375m 0 5.4376m 0.5u)
xsink_diode nsink nsink 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
rsink_off nsink 0 100meg

* column lines
* each write line carries its own pixel's levels, then from 38 us toggles every 22.4 us line between
* 1.7 and 3.9 V as the other rows' extreme codes would
vwrite_a write_a_level 0 pwl(0 3.40 20u 3.40 20.1u 1.47 37.5u 1.47 37.6u 1.7)
vwrite_b write_b_level 0 pwl(0 1.47 20u 1.47 20.1u 3.40 37.5u 3.40 37.6u 1.7)
vtoggle_a write_a_drive write_a_level pulse(0 2.2 38u {tedge} {tedge} {22.4u-tedge} 44.8u)
vtoggle_b write_b_drive write_b_level pulse(0 2.2 38u {tedge} {tedge} {22.4u-tedge} 44.8u)
rwrite_a write_a_drive write_a 1k
rwrite_b write_b_drive write_b 1k
cwrite_a write_a 0 1p
cwrite_b write_b 0 1p

* sense lines are pre-discharged for 4 us of every line, then sit at the other row's level
vsense sense_drive 0 pwl(0 0 4u 0 4.02u 0.95 22.4u 0.95 22.42u 0 26.4u 0 26.42u 2.85 44.78u 2.85 44.8u 0) r=0
rsense_a sense_drive sense_a 1k
rsense_b sense_drive sense_b 1k
csense_a sense_a 0 1.3p
csense_b sense_b 0 1.3p

.control
set num_threads=1
set rndseed=1
save v(electrode_a) v(electrode_b) v(xa.c1) v(xb.c1) v(xf) v(wr) v(nsink)
tran 0.1u 5.64m 0 2u
wrdata droop_gmin15.txt v(xf) v(wr) v(nsink) v(electrode_a) v(electrode_b) v(xa.c1) v(xb.c1)
* no reset here, because reset brings back the gmin of the .option line
option gmin=1e-16
tran 0.1u 5.64m 0 2u
wrdata droop_gmin16.txt v(xf) v(wr) v(nsink) v(electrode_a) v(electrode_b) v(xa.c1) v(xb.c1)
.endc

.end
