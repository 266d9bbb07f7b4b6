* 1.8 V to 5 V shifter with no vddl inverter. xmb pulls q down through a low input, and xma pulls qb down
* for a high one.
.subckt gm_shift in q qb vddl vdda vss
xma qb in vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wins over xpb at 1.62 V in, ss, 0 C
xmb q vddl in vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ source on the input, off while in is high
xpa q qb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak so the pull-downs win
xpb qb q vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ matched to xpa
.ends

.subckt gm_inv a y vdd vss
xn y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ two minimum widths, for the enable's light fan-out
xp y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ twice the nmos for its lower mobility
.ends

.subckt gm_nand4 a b c d y vdd vss
xna y a m1 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3 $ four in series, each four times the inverter's
xnb m1 b m2 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnc m2 c m3 vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xnd m3 d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3.36 l=0.5 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xpa y a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ each alone pulls up, so the inverter's pmos
xpb y b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpc y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xpd y d vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1.68 l=0.5 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt gm_nor4 a b c d y vdd vss
xna y a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ each alone pulls down, so the inverter's nmos
xnb y b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnc y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xnd y d vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xpa m1 a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02 $ four in series, each four times the inverter's
xpb m2 b m1 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xpc m3 c m2 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
xpd y d m3 vdd sky130_fd_pr__pfet_g5v0d10v5 w=6.72 l=0.5 ad=1.9488 as=1.9488 pd=14.02 ps=14.02
.ends

* three stages onto the five nmos gates of a set, about 1 pF
.subckt gm_drive_n a y vdd vss
xn1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a light load on the nand4
xp1 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos in every stage, for even edges
xn2 c b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ fan-out of three
xp2 c b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=6 l=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58
xn3 y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ fan-out of about fifteen, edges of a few ns at slow
xp3 y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
.ends

* three stages onto the ten pmos gates of a set, about 2 pF
.subckt gm_drive_p a y vdd vss
xn1 b a vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ a light load on the nor4
xp1 b a vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nmos in every stage, for even edges
xn2 c b vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ fan-out of four
xp2 c b vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xn3 y c vss vss sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the n line's driver for twice its load
xp3 y c vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58
.ends

* one reference's switch
.subckt gm_tg a b on on_b vdda vss
xn a on b vss sky130_fd_pr__nfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ alone below 1.5 V, where it gives 20 to 24 ohm at slow, and the widest bin of one finger
xpa a on_b b vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ with xpb 46 ohm at 2.9 V and slow, where the nmos gives 130, so the switch stays under 34
xpb a on_b b vdda sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58 $ a second finger, since 100 um is the widest bin
.ends

.subckt gamma_mux red0 red1 red2 red3 red4 green0 green1 green2 green3 green4 blue0 blue1 blue2 blue3 blue4
+ set_red set_green set_blue enable vref0 vref1 vref2 vref3 vref4 vdda vddl vss

* enable on vdda
xien enable en_b vdda vss gm_inv
xben en_b en vdda vss gm_inv

* shifters
xls_red set_red q_red qb_red vddl vdda vss gm_shift
xls_green set_green q_green qb_green vddl vdda vss gm_shift
xls_blue set_blue q_blue qb_blue vddl vdda vss gm_shift

* one set at a time
* a set's gates open only while enable is high and its latch alone is high. Latches that come up with
* two sets high, or a select that overlaps, then leave every switch off rather than join two buffers.
xa_red q_red qb_green qb_blue en g_red vdda vss gm_nand4
xo_red qb_red q_green q_blue en_b h_red vdda vss gm_nor4
xa_green q_green qb_red qb_blue en g_green vdda vss gm_nand4
xo_green qb_green q_red q_blue en_b h_green vdda vss gm_nor4
xa_blue q_blue qb_red qb_green en g_blue vdda vss gm_nand4
xo_blue qb_blue q_red q_green en_b h_blue vdda vss gm_nor4

* gate lines
xd_red g_red on_red vdda vss gm_drive_n
xe_red h_red on_red_b vdda vss gm_drive_p
xd_green g_green on_green vdda vss gm_drive_n
xe_green h_green on_green_b vdda vss gm_drive_p
xd_blue g_blue on_blue vdda vss gm_drive_n
xe_blue h_blue on_blue_b vdda vss gm_drive_p

* switches
xtr0 red0 vref0 on_red on_red_b vdda vss gm_tg
xtr1 red1 vref1 on_red on_red_b vdda vss gm_tg
xtr2 red2 vref2 on_red on_red_b vdda vss gm_tg
xtr3 red3 vref3 on_red on_red_b vdda vss gm_tg
xtr4 red4 vref4 on_red on_red_b vdda vss gm_tg
xtg0 green0 vref0 on_green on_green_b vdda vss gm_tg
xtg1 green1 vref1 on_green on_green_b vdda vss gm_tg
xtg2 green2 vref2 on_green on_green_b vdda vss gm_tg
xtg3 green3 vref3 on_green on_green_b vdda vss gm_tg
xtg4 green4 vref4 on_green on_green_b vdda vss gm_tg
xtb0 blue0 vref0 on_blue on_blue_b vdda vss gm_tg
xtb1 blue1 vref1 on_blue on_blue_b vdda vss gm_tg
xtb2 blue2 vref2 on_blue on_blue_b vdda vss gm_tg
xtb3 blue3 vref3 on_blue on_blue_b vdda vss gm_tg
xtb4 blue4 vref4 on_blue on_blue_b vdda vss gm_tg
.ends gamma_mux
