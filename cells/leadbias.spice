.subckt leadbias NB LG VDD VSS

* copy of the CFOAs' up-shift current
* The up shifts that drive a and aw take their current from a cross-type replica, an nMOS Vgs set
* across a pMOS, so it falls from 2.3 uA at tt to 0.43 uA at tt, -40 C and 0.18 uA when slow and
* cold, where those nodes lag most. The same pair copies that current here, at twice the replica's
* gate area against mismatch.
XMUN VDD VDD un un sky130_fd_pr__nfet_g5v0d10v5 w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMUB un NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
* 220 um gives about 1.2 times the up-shift current, 0.55 uA at tt, -40 C and 0.23 uA when slow and cold
XMUA m un VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=220 l=0.5 ad=63.8 as=63.8 pd=440.58 ps=440.58

* shortfall of the copy against a threshold of about 0.46 uA
* The threshold lies between the copies at tt, -40 C and when slow and cold, because typical and
* fast transistors when cold lag no more than the leads' 1/gm follows. Wherever the copy meets it,
* m sits near VDD, the diode is off and nothing is taken from LG.
XMUR m NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=16 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMUD m m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* twice the shortfall taken from the leads' replica
* When slow and cold this takes about 0.31 uA of the replica's 1.15 uA, which lowers the leads' gate
* and raises them by a third, since the CFOAs' lag there outgrows 1/gm.
XMUM s m VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMUE s s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMUT LG s VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire load estimate
C0 LG VSS 20f

.ends leadbias
