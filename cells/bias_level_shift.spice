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
xi_xf gp_xf xf vddp vss bls_drv
xq_xf g_xf enp_b hp_xf vddp vss bls_nor2
xj_xf hp_xf xf_b vddp vss bls_drv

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

* row-slice sink bias on vddp, as the row drivers are: a row line holds 320 sink gates (about 1.3 pF),
* which the 0.5 uA diode above recharged in 2.6 us after the pass opened, so the live sink ran short
* through the first half of program. Eight times the current into ten copies of the sink recharges the
* line in about 0.3 us and settles it with a 40 ns time constant.
xrow_on vddp_row enp_b vddp vddp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ opens the row bias only with enable on vddp, because pd sits at 0 while vdda is down
xpkr0 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ eight units of the 0.5 uA mirror into ten sink copies: 0.4 uA a diode, about 0.45 uA in a pixel sink at its higher drain voltage
xpkr1 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ repeated, because one wide device falls in another model bin and ran 18 % short
xpkr2 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkr3 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkr4 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkr5 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkr6 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpkr7 vsink_row pd vddp_row vddp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdkr0 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ten copies of the sink's own narrow geometry, so its gate voltage matches
xdkr1 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr2 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr3 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr4 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr5 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr6 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr7 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr8 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdkr9 vsink_row vsink_row vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* wire loads
cw_nsink nsink vss 20f
cw_nsink_g nsink_g vss 20f
cw_vsink vsink vss 20f
cw_vsink_row vsink_row vss 20f
cw_vlatch vlatch vss 20f
.ends bias_level_shift
