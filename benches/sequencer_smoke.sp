sequencer d_cosim smoke run, one transfer and two lines

.param vddl=1.8
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include benches/sequencer.spice

vddl vddl 0 {vddl}
vss vss 0 0

* pclk 16 MHz and the sync inputs, 1 ns edges behind 100 ohm
vpclk pclk_s 0 pulse(0 {vddl} 0 1n 1n 30.25n 62.5n)
rpclk pclk_s pclk 100
vrst rst_s 0 pwl(0 0 0.5u 0 0.501u {vddl})
rrst rst_s rst_n 100
vvs vsync_s 0 pwl(0 0 1.003u 0 1.004u {vddl} 3.003u {vddl} 3.004u 0)
rvs vsync_s vsync 100
vhs hsync_s 0 pwl(0 0 20.003u 0 20.004u {vddl} 21.003u {vddl} 21.004u 0
+ 42.403u 0 42.404u {vddl} 43.403u {vddl} 43.404u 0)
rhs hsync_s hsync 100

* code 9, no back porch
vc0 code0 0 {vddl}
vc1 code1 0 0
vc2 code2 0 0
vc3 code3 0 {vddl}
vb0 vbp0 0 0
vb1 vbp1 0 0
vb2 vbp2 0 0
vb3 vbp3 0 0

xseq pclk hsync vsync rst_n code0 code1 code2 code3 vbp0 vbp1 vbp2 vbp3
+ sel0 sel1 sel2 sel3 b0 b1 b2 rst fb_rep fb_sen pre wr rd xf sink pol vddl vss sequencer_cosim

* sc_hd input loads on the buffers
.subckt load in vddl vss
xinv in vss vss vddl vddl out sky130_fd_sc_hd__inv_1
.ends
xl0 sel0 vddl vss load
xl1 sel1 vddl vss load
xl2 sel2 vddl vss load
xl3 sel3 vddl vss load
xl4 b0 vddl vss load
xl5 b1 vddl vss load
xl6 b2 vddl vss load
xl7 rst vddl vss load
xl8 fb_rep vddl vss load
xl9 fb_sen vddl vss load
xl10 pre vddl vss load
xl11 wr vddl vss load
xl12 rd vddl vss load
xl13 xf vddl vss load
xl14 sink vddl vss load
xl15 pol vddl vss load

.control
set num_threads=1
save v(xf) v(pol) v(wr) v(rd) v(sel0) v(sel1) v(sel2) v(sel3) v(b0) v(b1) v(b2) v(rst) v(hsync)
tran 2n 65u
let half = 0.9
meas tran t_xf_on when v(xf)=half rise=1
meas tran t_pol_on when v(pol)=half rise=1
meas tran t_xf_off when v(xf)=half fall=1
meas tran t_hsync when v(hsync)=half rise=1
meas tran t_wr_on when v(wr)=half rise=1
meas tran t_rst_off when v(rst)=half fall=1
meas tran t_rd_on when v(rd)=half rise=1
meas tran t_wr_off when v(wr)=half fall=1
meas tran t_rd_off when v(rd)=half fall=1
meas tran t_rd_on2 when v(rd)=half rise=2
meas tran sel2_prog find v(sel2) at=30u
meas tran b1_prog find v(b1) at=30u
meas tran b2_prog find v(b2) at=30u
let ok = 1
if t_xf_on < 0 or t_pol_on < 0 or t_xf_off < 0 or t_wr_on < 0 or t_rd_on < 0 or t_rd_off < 0 or t_rd_on2 < 0
  let ok = 0
end
echo "measures_complete = $&ok"
let wr_on_counts = (t_wr_on - t_hsync)/62.5e-9
let rd_on_counts = (t_rd_on - t_hsync)/62.5e-9
let rd_off_counts = (t_rd_off - t_hsync)/62.5e-9
echo "wr_on_counts = $&wr_on_counts"
echo "rd_on_counts = $&rd_on_counts"
echo "rd_off_counts = $&rd_off_counts"
.endc
.end
