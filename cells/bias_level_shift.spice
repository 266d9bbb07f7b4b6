* shifter cell, no inverter on vddl: xmb pulls q down through the low input, xma pulls qb down for a high one
.subckt bls_shift in q qb vddl vdda vss
xma qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wins over xpb at 1.62 V in, ss, 0 C
xmb q vddl in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source on the input, off while in is high
xpa q qb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the pull-downs win
xpb qb q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends

.subckt bls_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

* row line driver for about 1 pF
.subckt bls_drv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ about 20 ns into 1 pF at slow
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
.ends

.subckt bls_nand2 a b y vdd vss
xna y a m vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xnb m b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt bls_nand3 a b c y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=0.5 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=0.5 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xnc m2 c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.52 l=0.5 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt bls_nand4 a b c d y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnc m2 c m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnd m3 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpd y d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt bls_nor2 a b y vdd vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa m a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpb y b m vdd sky130_fd_pr__pfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
.ends

.subckt bls_nor3 a b c y vdd vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa m1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpb m2 b m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
xpc y c m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=0.5 ad=1.45 as=1.45 pd=10.58 ps=10.58
.ends

.subckt bias_level_shift ibias enable sel0_l sel1_l sel2_l sel3_l b0_l b1_l b2_l rst_l fbrep_l fbsen_l pre_l wr_l rd_l xf_l sink_l
+ sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b b0 b1 b2 b0_b b1_b b2_b rst rst_b
+ fb_rep fb_rep_b fb_sen fb_sen_b pre en en_b wr wr_b rd rd_b xf xf_b nsink nsink_g ibn ibp vsink vdda vdda_code vddp vddl vss

* enable, both polarities on vdda
xien enable en_b vdda vss bls_inv
xben en_b en vdda vss bls_inv
xien2 enable ena_b vdda vss bls_inv
xben2 ena_b ena vdda vss bls_inv

* latch supply of the shifters
* with vdda up and vddl down every latch holds a random state, which vddl overwrites as it passes the
* nmos threshold. From vdda a wrong latch draws 18 uA meanwhile (fast), and all fifteen 270 uA. While
* enable is low the latches share a keeper of one latch pmos's size, so together they draw what one would.
xlat_on vlatch en_b vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ vdda to the latches while enabled, about 1 kohm
xlat_keep vlatch vss vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the latch pmos's own size

* shifters
xls_sel0 sel0_l q_sel0 qb_sel0 vddl vlatch vss bls_shift
xls_sel1 sel1_l q_sel1 qb_sel1 vddl vlatch vss bls_shift
xls_sel2 sel2_l q_sel2 qb_sel2 vddl vlatch vss bls_shift
xls_sel3 sel3_l q_sel3 qb_sel3 vddl vlatch vss bls_shift
xls_b0 b0_l q_b0 qb_b0 vddl vlatch vss bls_shift
xls_b1 b1_l q_b1 qb_b1 vddl vlatch vss bls_shift
xls_b2 b2_l q_b2 qb_b2 vddl vlatch vss bls_shift
xls_rst rst_l q_rst qb_rst vddl vlatch vss bls_shift
xls_fbrep fbrep_l q_fbrep qb_fbrep vddl vlatch vss bls_shift
xls_fbsen fbsen_l q_fbsen qb_fbsen vddl vlatch vss bls_shift
xls_pre pre_l q_pre qb_pre vddl vlatch vss bls_shift
xls_wr wr_l q_wr qb_wr vddl vlatch vss bls_shift
xls_rd rd_l q_rd qb_rd vddl vlatch vss bls_shift
xls_xf xf_l q_xf qb_xf vddl vlatch vss bls_shift
xls_sink sink_l q_sink qb_sink vddl vlatch vss bls_shift

* plain phases: x from q and x_b from qb, two matched stages each
xa_sel0 q_sel0 ena g_sel0 vdda_code vss bls_nand2
xi_sel0 g_sel0 sel0 vdda_code vss bls_inv
xo_sel0 qb_sel0 ena_b h_sel0 vdda_code vss bls_nor2
xj_sel0 h_sel0 sel0_b vdda_code vss bls_inv
xa_sel1 q_sel1 ena g_sel1 vdda_code vss bls_nand2
xi_sel1 g_sel1 sel1 vdda_code vss bls_inv
xo_sel1 qb_sel1 ena_b h_sel1 vdda_code vss bls_nor2
xj_sel1 h_sel1 sel1_b vdda_code vss bls_inv
xa_sel2 q_sel2 ena g_sel2 vdda_code vss bls_nand2
xi_sel2 g_sel2 sel2 vdda_code vss bls_inv
xo_sel2 qb_sel2 ena_b h_sel2 vdda_code vss bls_nor2
xj_sel2 h_sel2 sel2_b vdda_code vss bls_inv
xa_sel3 q_sel3 ena g_sel3 vdda_code vss bls_nand2
xi_sel3 g_sel3 sel3 vdda_code vss bls_inv
xo_sel3 qb_sel3 ena_b h_sel3 vdda_code vss bls_nor2
xj_sel3 h_sel3 sel3_b vdda_code vss bls_inv
xa_b0 q_b0 ena g_b0 vdda vss bls_nand2
xi_b0 g_b0 b0 vdda vss bls_inv
xo_b0 qb_b0 ena_b h_b0 vdda vss bls_nor2
xj_b0 h_b0 b0_b vdda vss bls_inv
xa_b1 q_b1 ena g_b1 vdda_code vss bls_nand2
xi_b1 g_b1 b1 vdda_code vss bls_inv
xo_b1 qb_b1 ena_b h_b1 vdda_code vss bls_nor2
xj_b1 h_b1 b1_b vdda_code vss bls_inv
xa_b2 q_b2 ena g_b2 vdda_code vss bls_nand2
xi_b2 g_b2 b2 vdda_code vss bls_inv
xo_b2 qb_b2 ena_b h_b2 vdda_code vss bls_nor2
xj_b2 h_b2 b2_b vdda_code vss bls_inv
xa_rst q_rst ena g_rst vdda vss bls_nand2
xi_rst g_rst rst vdda vss bls_inv
xo_rst qb_rst ena_b h_rst vdda vss bls_nor2
xj_rst h_rst rst_b vdda vss bls_inv
xa_fbrep q_fbrep ena g_fbrep vdda vss bls_nand2
xi_fbrep g_fbrep fb_rep vdda vss bls_inv
xo_fbrep qb_fbrep ena_b h_fbrep vdda vss bls_nor2
xj_fbrep h_fbrep fb_rep_b vdda vss bls_inv

* interlock: the pre-discharge yields to rd and fb_sen
xa_pre q_pre ena qb_rd qb_fbsen g_pre vdda vss bls_nand4
xi_pre g_pre pre vdda vss bls_inv
xa_fbsen q_fbsen ena qb_pre g_fbsen vdda vss bls_nand3
xi_fbsen g_fbsen fb_sen vdda vss bls_inv
xo_fbsen qb_fbsen ena_b q_pre h_fbsen vdda vss bls_nor3
xj_fbsen h_fbsen fb_sen_b vdda vss bls_inv

* row-driver slice on vddp
* each line's last gate sits on vddp and takes enable there too, so that vddp ahead of vdda, with every
* vdda gate still at 0, leaves wr, rd, xf and the sinks off. enable is low until vdda is good.
xienp enable enp_b vddp vss bls_inv
xbenp enp_b enp vddp vss bls_inv
xa_wr q_wr ena g_wr vdda vss bls_nand2
xo_wr qb_wr ena_b h_wr vdda vss bls_nor2
xp_wr h_wr enp gp_wr vddp vss bls_nand2
xi_wr gp_wr wr vddp vss bls_drv
xq_wr g_wr enp_b hp_wr vddp vss bls_nor2
xj_wr hp_wr wr_b vddp vss bls_drv
xa_rd q_rd ena qb_pre g_rd vdda vss bls_nand3
xo_rd qb_rd ena_b q_pre h_rd vdda vss bls_nor3
xp_rd h_rd enp gp_rd vddp vss bls_nand2
xi_rd gp_rd rd vddp vss bls_drv
xq_rd g_rd enp_b hp_rd vddp vss bls_nor2
xj_rd hp_rd rd_b vddp vss bls_drv
xa_xf q_xf ena g_xf vdda vss bls_nand2
xo_xf qb_xf ena_b h_xf vdda vss bls_nor2
xp_xf h_xf enp gp_xf vddp vss bls_nand2
xq_xf g_xf enp_b hp_xf vddp vss bls_nor2

* transfer drivers
* a flat field moves every electrode of the array at once, and the rising ones draw their charge from
* vddp through the transfer nmos, whose source follows xf. xf therefore rises fast to 1.3 V, below any
* pixel's turn-on, and then at about 7 V/us, so the array's charge comes over about 0.35 us. xf_b waits
* until xf is near the top, so the pmos halves pass only what the nmos has left. Both turn off at full
* strength, which keeps the charge split that the pixel's transfer dummies are sized for.
xi_xf_n xf gp_xf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi_xf_on xf_lim gp_xf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xi_xf_lim xf pxf xf_lim vddp sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58 $ 20 uA, about 6 V/us on the line; its drain on xf, so that no node of it jumps at turn-on
xi_xf_pre xf_pre gp_xf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xi_xf_fast xf_pre xf_low xf vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pulls up while xf is under 1.3 V
xd_low_n xf_low xf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ threshold 1.2 to 1.45 V over corners and supply
xd_low_p xf_low xf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd_up_n xf_up_b xf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ threshold about 1.1 V under vddp
xd_up_p xf_up_b xf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xd_up xf_up_b xf_up vddp vss bls_inv
xj_xf_p xf_b hp_xf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xj_xf_lim xf_b nxf xf_b_lim vss sky130_fd_pr__nfet_g5v0d10v5 w=200 l=2 ad=58 as=58 pd=400.58 ps=400.58 $ 20 uA, about 14 V/us: the pmos halves open some 0.2 us after xf_up; its drain on xf_b, so that no node of it jumps at turn-on
xj_xf_up xf_b_lim xf_up xf_b_on vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xj_xf_on xf_b_on hp_xf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* ramp bias, apart from the generator's, because the ramps couple into their limiters' gates
xmx pxf_d ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsx pxf enp pxf_d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpxf1 pxf pxf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1 uA in two units
xpxf2 pxf pxf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpxf_off pxf enp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpnx nxf pxf vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnxf nxf nxf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 0.5 uA
xnxf_off nxf enp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* sink gates: nsink for the live row while rd or sink, nsink_g for every other row while sink
xa_sink q_sink ena g_sink vdda vss bls_nand2
xq_sink g_sink enp_b sk vddp vss bls_nor2
xj_sink sk sk_b vddp vss bls_inv
xo_live rd sk live_b vddp vss bls_nor2
xi_live live_b live vddp vss bls_inv
xpass_live nsink live vsink_row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ vsink sits near 1 V, so an nfet alone passes it
xoff_live nsink live_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpass_rows nsink_g sk vsink_row vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoff_rows nsink_g sk_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* mirrors from ibias
xmd ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ diode for the 1 uA input, long for matching
xmp ibp_d ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsp ibp ena ibp_d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ opens the 1 uA pull from the amplifier while disabled
xmn pd_d ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsn pd ena pd_d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpd1 pd pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units carry the 1 uA reference
xpd2 pd pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpoff pd ena vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parks the pmos gates at vdda while disabled
xpn1 ibn pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpn2 ibn pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpk vsink pd vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one unit gives 0.5 uA
xdk vsink vsink vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ the pixel sink's own geometry

* sink-bias generator on vddp
* one generator serves every row: the live row's nsink in program (about 2.9 pF), and at transfer every
* row's, 76,800 sink gates and the feed (about 0.7 nF). Every vddp device takes its gate from vddp's own
* side, so a vddp sag under the array's transfer current moves no sink.

* vddp-side reference, 1 uA
xmg pdp_d ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ the ibias mirror's own unit
xsg pdp enp pdp_d vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpdp1 pdp pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two units carry 1 uA, as on vdda
xpdp2 pdp pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpdp_off pdp enp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parks the gates at vddp while disabled, on vddp's own enable

* program level: eight 0.5 uA units into ten copies of the sink's 0.42/4, 0.4 uA a diode, about 0.44 uA
* in a pixel sink at its higher drain voltage. repeated units, because one wide device falls in another
* model bin and ran 18 % short
xpr0 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr1 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr2 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr3 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr4 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr5 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr6 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpr7 gsink pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xlr gsink gsink vsink_ref vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ level shift, the follower's own density (4 uA in 20 um) and body bias
xdr0 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr1 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr2 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr3 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr4 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr5 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr6 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr7 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr8 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdr9 vsink_ref vsink_ref vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* follower onto vsink_row: gsink less the level shift's vgs gives back vsink_ref. Its density matches
* the level shift at 4 uA alone and with the boost, so the line carries one level in program and at
* transfer. Every follower and sink here is at least 20 um wide, one model bin.
xpg0 ngen pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 2 uA into the follower sinks' diode
xpg1 ngen pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg2 ngen pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpg3 ngen pdp vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xng ngen ngen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xfol vddp gsink vsink_row vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 4 uA standing; recharges a row line in a few ns
xsnk vsink_row ngen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* boost while the sinks are on: 24 more follower and sink widths at the same density, 96 uA. The follower
* then settles the array's nsink with a time constant near 0.35 us, and its pull-up, limited by the
* drain switch to a few mA, charges the lines from 0 V in about 0.2 us.
xfb_on boost_d sk_b vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ about 6 mA at most from the lines' 0 V
xfb boost_d gsink vsink_row vss sky130_fd_pr__nfet_g5v0d10v5 w=480 l=1 ad=139.2 as=139.2 pd=960.58 ps=960.58
xsb_on vsink_row sk boost_s vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsb boost_s ngen vss vss sky130_fd_pr__nfet_g5v0d10v5 w=960 l=2 ad=278.4 as=278.4 pd=1920.58 ps=1920.58

* held at vss while disabled
xgsink_off gsink enp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrow_off vsink_row enp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xngen_off ngen enp_b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* wire loads
cw_nsink nsink vss 20f
cw_nsink_g nsink_g vss 20f
cw_vsink vsink vss 20f
cw_vsink_row vsink_row vss 20f
cw_vlatch vlatch vss 20f
.ends bias_level_shift
