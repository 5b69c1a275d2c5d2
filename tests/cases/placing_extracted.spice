* block, extracted by Magic
.subckt block IN OUT BIAS VDD VSS
X0 xs1_s IN MID VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=1
X1 mid IN xs1_s VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=1
X2 net_10_5_n3 xs1_s VSS sky130_fd_pr__res_high_po w=1 l=30
X3 VSS net_10_5_n3 VSS sky130_fd_pr__res_high_po
+ w=1 l=30
X4 mid BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=4
X5 OUT mid xs2_s VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=8 l=1
X6 xs2_s VSS VSS sky130_fd_pr__res_high_po w=1 l=60
X7 VDD BIAS OUT VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=4 l=4
X8 OUT VSS VSS sky130_fd_pr__res_high_po_0p35 l=200
X9 OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=2 l=2
X10 VDD IN OUT VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=2 l=2
X11 OUT VSS sky130_fd_pr__cap_mim_m3_1 l=10 w=10
* a dummy that the schematic lacks
X12 OUT OUT OUT VDD sky130_fd_pr__pfet_g5v0d10v5 ad=1 pd=1 as=1 ps=1 w=1 l=2
Cw0 OUT net_10_5_n3 1f
Cw1 mid xs1_s 2f
.ends block
