.subckt quad A B VGN VGP VB VDD VSS

* n pair, two 10.5 um segments a device
* Two segments in series halve the k of one, which doubles the overdrive at 10 kHz when cold.
* The device is split because a 21 um length is past the model's 20 um bin.
XMN1A A VGN n1 VB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN1B n1 VGN B VB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN2A B VGN n2 VB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMN2B n2 VGN A VB sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

* p pair, length ratio 3.44 nulls the even-order current at tt
XMP1 A VGP B VB sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=6.1 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMP2 B VGP A VB sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=6.1 ad=0.203 as=0.203 pd=1.98 ps=1.98

* top pairs, bodies at the rails
* Body effect holds these off until the upper part of the range, where they add the k that 40 kHz
* needs at ss_hot. The p pair carries most of it, because its gate follows 0.60 of the terminal,
* close to n/2 of a pMOS with its body at VDD. The n gate's 0.68 is too much for an nMOS with its
* body at VSS, so the n pair is kept at 14 um, where its even-order current stays small while it
* turns on at ss_cold.
XMTN1 A VGN B VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=14 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMTN2 B VGN A VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=14 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMTP1 A VGP B VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMTP2 B VGP A VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=1.5 ad=0.203 as=0.203 pd=1.98 ps=1.98

.ends quad
