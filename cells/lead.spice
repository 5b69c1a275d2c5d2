.subckt lead C1B C2B LG PB VDD VSS

* replica current, a fifth of the PB diode's 5 uA
XMS LG PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* self-cascoded replica, its lower stack at about 0.1 V like the leads at zero
* A diode-connected replica at 0.7 V saw less threshold than the leads at zero drain voltage, which
* cost a third of the lead's rise with heat. Four 20 um devices of the leads' length in series act as
* one narrow device at 1.1 uA, where the lead rises most from tt to ff_hot, with 16 times the area
* of a single 5 um one against mismatch.
XMR1 x LG x1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR2 x1 LG x2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR3 x2 LG x3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMR4 x3 LG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
* upper device at sixteen times the stack's W/L, which holds the stack near 0.1 V
XMC LG LG x VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* triode leads under the capacitors' bottom plates, about 0.80 kOhm at tt
* The width sets the law at tt against the ring at ff_hot, which reads near 0.27 here. Their gate LG
* is a port, since the cell leadbias takes part of the replica's current when slow and cold.
* Each sits at zero drain-source voltage with its source on VSS, so its gate overdrive does not follow
* the signal and its conductance follows the replica's.
XML1 C1B LG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
XML2 C2B LG VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58

.ends lead
