* gamma segment selector: sel[m] passes vref[m] to vlo and vref[m+1] to vhi
.subckt segment_selector vref0 vref1 vref2 vref3 vref4 sel0 sel1 sel2 sel3 sel0_b sel1_b sel2_b sel3_b vlo vhi vdda vss

* low side
xnl0 vref0 sel0 vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xpl0 vref0 sel0_b vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V
xnl1 vref1 sel1 vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xpl1 vref1 sel1_b vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V
xnl2 vref2 sel2 vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xpl2 vref2 sel2_b vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V
xnl3 vref3 sel3 vlo vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xpl3 vref3 sel3_b vlo vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V

* high side
xnh0 vref1 sel0 vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xph0 vref1 sel0_b vhi vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V
xnh1 vref2 sel1 vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xph1 vref2 sel1_b vhi vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V
xnh2 vref3 sel2 vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xph2 vref3 sel2_b vhi vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V
xnh3 vref4 sel3 vhi vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum 5 V length, a few kohm over 0.9 to 2.9 V with least channel charge
xph3 vref4 sel3_b vhi vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for its lower mobility, so the on-resistance stays even from 0.9 to 2.9 V

.ends segment_selector
