.subckt pa gate0 gate1 gate2 gate3 gate4 drain rfout vss_pa

* fingers, one per slot
* 90 um as ten 9 um fingers with shared drains; energy goes with the square of the width
* (110 um gave 1.9 to 2.2 pJ at ss_hot and 436 uW at tt, 80 um gave 2.19 pJ at tt)
xfinger0 drain gate0 vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=13.05 as=15.66 pd=92.9 ps=111.5
xfinger1 drain gate1 vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=13.05 as=15.66 pd=92.9 ps=111.5
xfinger2 drain gate2 vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=13.05 as=15.66 pd=92.9 ps=111.5
xfinger3 drain gate3 vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=13.05 as=15.66 pd=92.9 ps=111.5
xfinger4 drain gate4 vss_pa vss_pa sky130_fd_pr__nfet_g5v0d10v5 w=90 l=0.5 ad=13.05 as=15.66 pd=92.9 ps=111.5

* series match
* 0.30 pF for a loaded q of 2 with the 1 nH output bond wire; 0.26 and 0.34 pF both gave less energy at tt
xcs drain rfout sky130_fd_pr__cap_mim_m3_1 w=12.2 l=12.2

.ends
