.subckt quad A B VGN VGP VB VDD VSS

* n pair, length sets k for 40 kHz at ss_hot (ss, 3.15 V, 105 C, res and cap high)
XMN1 A VGN B VB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN2 B VGN A VB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* p pair, length ratio 3.44 nulls the even-order current at tt
XMP1 A VGP B VB sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=3.05 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMP2 B VGP A VB sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=3.05 ad=0.203 as=0.203 pd=1.98 ps=1.98
.ends quad
