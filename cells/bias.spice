.subckt bias IBIAS NB PB VDD VSS

* pin reference, 5 uA into a 5 um wide diode
XMN0 IBIAS IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* p line, 5 uA into a 20 um wide diode
XMN1 PB IBIAS VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMP0 PB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58

* n line, mirrored back from PB so the pin carries no block current
XMP1 NB PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMN2 NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=5 l=4 ad=1.45 as=1.45 pd=10.58 ps=10.58

* gate-line decoupling, 2 pF of MIM each
XCN NB VSS sky130_fd_pr__cap_mim_m3_1 w=31 l=31
XCP VDD PB sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* wire load estimates
C0 IBIAS VSS 20f
C1 PB VSS 20f
C2 NB VSS 20f

.ends bias
