.subckt phasefront IN OUT VCM SWAP CI CO NB PB VDD VDDD VSS

* coupling of IN and of OUT to VCM, 8 MOhm into 20 pF, a corner near 1 kHz
* The resistors return to the VCM pin itself, whose 2 kOhm keeps one path's signal current out of the other.
XCI IN ai sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRI ai VCM VSS sky130_fd_pr__res_high_po w=0.35 l=8000
XCO OUT ao sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRO ao VCM VSS sky130_fd_pr__res_high_po w=0.35 l=8000

* SWAP lifted from VDDD to VDD, no static current
XMSP swapb SWAP VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSN swapb SWAP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* wide pull-downs against weak long pull-ups, so 1.6 V on the gates still flips the pair at ss_cold
XMLN1 straight SWAP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLN2 crossed swapb VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMLP1 straight crossed VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMLP2 crossed straight VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=2 ad=0.12 as=0.12 pd=1.42 ps=1.42

* exchange: straight is high for SWAP = 0, crossed for SWAP = 1
XTN1 ai straight g1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP1 ai crossed g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN2 ao crossed g1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP2 ao straight g1 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN3 ao straight g2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP3 ao crossed g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XTN4 ai crossed g2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XTP4 ai straight g2 VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* path 1 gain stage, 4 uA tail from the 5 um NB diode at 5 uA
XMT1 t1 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak inversion, so the stage is a tanh about 70 mV wide
* 320 um2 each, since an offset left in a clipping stage moves its crossings after the coupling
XMA1 n1 g1 t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMB1 p1 VCM t1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 400 kOhm loads, a gain near 25 and 1.6 V of differential swing
XRA1 VDD n1 VSS sky130_fd_pr__res_high_po w=1 l=1260
XRB1 VDD p1 VSS sky130_fd_pr__res_high_po w=1 l=1260
* 4 pF across the loads sets the path's pole near 50 kHz, which takes IN's broadband noise
XCL1 p1 n1 sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* path 1 coupling into its comparator, the stage's own offset drops out
XCP1 p1 cp1 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRP1 cp1 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=8000
XCN1 n1 cn1 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRN1 cn1 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=8000
XK1 cp1 cn1 CI NB PB VDD VDDD VSS cmp

* path 2, drawn as path 1
XMT2 t2 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMA2 n2 g2 t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMB2 p2 VCM t2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.58 ps=160.58
XRA2 VDD n2 VSS sky130_fd_pr__res_high_po w=1 l=1260
XRB2 VDD p2 VSS sky130_fd_pr__res_high_po w=1 l=1260
XCL2 p2 n2 sky130_fd_pr__cap_mim_m3_1 w=44 l=44
XCP2 p2 cp2 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRP2 cp2 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=8000
XCN2 n2 cn2 sky130_fd_pr__cap_mim_m3_1 w=100 l=100
XRN2 cn2 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=8000
XK2 cp2 cn2 CO NB PB VDD VDDD VSS cmp

* wire load estimates
C0 ai VSS 20f
C1 ao VSS 20f
C2 g1 VSS 20f
C3 g2 VSS 20f
C4 n1 VSS 20f
C5 p1 VSS 20f
C6 n2 VSS 20f
C7 p2 VSS 20f
C8 cp1 VSS 20f
C9 cn1 VSS 20f
C10 cp2 VSS 20f
C11 cn2 VSS 20f
C12 straight VSS 10f
C13 crossed VSS 10f
C14 swapb VSS 10f

.ends phasefront
