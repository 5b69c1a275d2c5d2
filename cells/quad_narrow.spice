.subckt quad_narrow A B VGN VGP VB VDD VSS

* n pair, two segments each, since the 0.22 k of R0 needs an n length past the 20 um bin limit
XMN1A A VGN n1 VB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=18.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN1B n1 VGN B VB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=18.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2A B VGN n2 VB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=18.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMN2B n2 VGN A VB sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=18.5 ad=0.145 as=0.145 pd=1.58 ps=1.58

* p pair, same segment count and length ratio as the n pair
XMP1A A VGP p1 VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=5.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP1B p1 VGP B VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=5.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2A B VGP p2 VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=5.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMP2B p2 VGP A VB sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=5.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
.ends quad_narrow
