* bench side of the channel: supplies, reference bus, bias, clocks, vcom driver and liquid crystal
* needs .params t0 (first hsync, after the first transfer ends near 19 us), frame and tr, and sources
* on mode_s, colour0_s and colour1_s

vdda vdda 0 {vdd}
vddp vddp 0 {vdd}
vddl vddl 0 {vddl}

* the three reference sets, red (the specification's) then green and blue, each with
* vref[k] + vref[4-k] = 3.8 V, through the multiplexer onto the channel's share of the bus
.include benches/reference_sets.spice
xreferences red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable vref0 vref1 vref2 vref3 vref4 vddl 0 reference_share

* bias reference, 1 uA into the channel, drawn from vdda through a probe
vprobe_reference vdda vdda_reference 0
ibias vdda_reference ibias 1u
cbias ibias 0 1p

* 5 v enable from power control, after the supplies
venable enable_s 0 pwl(0 0 0.5u 0 {0.5u+20n} {vdd})
renable enable_s enable 1k
cenable enable 0 50f

* logic inputs through 1 kohm
vrstn rst_n_s 0 pwl(0 0 1u 0 {1u+tr} {vddl})
vhsync hsync_s 0 pulse(0 {vddl} {t0} {tr} {tr} 1u {frame})
vvsync vsync_s vsync_first pulse(0 {vddl} {t0+22.4u} {tr} {tr} 1u {frame})
* one vsync after reset, because no line is programmed before the first
vvsync0 vsync_first 0 pwl(0 0 1.5u 0 {1.5u+tr} {vddl} 2.5u {vddl} {2.5u+tr} 0)
rrstn rst_n_s rst_n 1k
rhsync hsync_s hsync 1k
rvsync vsync_s vsync 1k
rmode mode_s mode 1k
rcolour0 colour0_s colour0 1k
rcolour1 colour1_s colour1 1k
rcode0 code0_s code0 1k
rcode1 code1_s code1 1k
rcode2 code2_s code2 1k
rcode3 code3_s code3 1k
crstn rst_n 0 20f
chsync hsync 0 20f
cvsync vsync 0 20f
cmode mode 0 20f
ccolour0 colour0 0 20f
ccolour1 colour1 0 20f
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f

* one-line frames: no blanking hsync to skip
vvbp vbp 0 0
rvbp vbp vbp0 1k
rvbp1 vbp vbp1 1k
rvbp2 vbp vbp2 1k
rvbp3 vbp vbp3 1k

* vcom driver following pol (pol high: 2.9 V), 20 ns edges into the common electrode
bvcom vcom_drive 0 v = 1.9 + tanh((v(pol) - {vddl/2}) * 20)
rvcom vcom_drive vcom 100
cvcom vcom 0 200p

* liquid crystal of the live pixel
clc electrode vcom 10f

xchan vref0 vref1 vref2 vref3 vref4 ibias enable pclk hsync vsync rst_n code0 code1 code2 code3
+ vbp0 vbp1 vbp2 vbp3 mode colour0 colour1 electrode pol set_red set_green set_blue vdda vddp vddl 0 channel
