.subckt leadbias NB LG VDD VSS

* copy of the CFOAs' up-shift current
* The up shifts that drive a and aw take their current from a cross-type replica, an nMOS Vgs set
* across a pMOS, so it falls from 2.3 uA at tt to 0.18 uA when slow and cold, and those nodes then
* lag most. The same pair at the replica's densities copies that current here.
XMUN VDD VDD un un sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMUB un NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
* 56 um gives about 0.9 uA at tt, twice the threshold below
XMUA m un VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=56 l=0.5 ad=16.24 as=16.24 pd=112.58 ps=112.58

* shortfall of the copy against a threshold of about 0.42 uA
* At tt and ff_hot the copy holds m near VDD, the diode is off and nothing is taken from LG.
XMUR m NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMUD m m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* 1.2 times the shortfall taken from the leads' replica
* When slow and cold this takes about a third of the replica's 1.15 uA, which lowers the leads' gate
* and raises them by two fifths, since the CFOAs' lag there outgrows 1/gm.
XMUM s m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2.4 l=4 ad=0.7 as=0.7 pd=5.38 ps=5.38
XMUE s s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUT LG s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire load estimate
C0 LG VSS 20f

.ends leadbias
