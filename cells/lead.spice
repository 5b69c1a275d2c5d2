.subckt lead C1B C2B PB VDD VSS

* replica current, a fifth of the PB diode's 5 uA
XMS lg PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* replica diode near weak inversion, like the CFOA mirror devices
* W/L of 20 at 1.1 uA leaves it in moderate inversion, where the lead rises 14% from tt to ff_hot and
* falls 13% to ss_cold. Deeper in weak inversion the lead would follow kT/q in full and fall too far
* at ss_cold, where the poly lead had kept the loop quiet.
XMR lg lg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* triode leads under the capacitors' bottom plates, 41.5 times the replica, about 0.9 kOhm at tt
* Each sits at zero drain-source voltage with its source on VSS, so its gate overdrive does not follow
* the signal and its conductance is the replica's transconductance scaled by the width ratio.
XML1 C1B lg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=830 l=1 ad=240.7 as=240.7 pd=1660.58 ps=1660.58
XML2 C2B lg VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=830 l=1 ad=240.7 as=240.7 pd=1660.58 ps=1660.58

.ends lead
