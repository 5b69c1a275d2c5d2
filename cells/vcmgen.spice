.subckt vcmgen VCM VREF NB PB VDD VSS

* mid-rail divider
* Each half is 66 kOhm, so the tap stays under 30 nV/rtHz at 105 C with resistors high.
XRTOP VDD VREF VSS sky130_fd_pr__res_high_po w=1 l=202
XRBOT VREF VSS VSS sky130_fd_pr__res_high_po w=1 l=202
XCREF VREF VSS sky130_fd_pr__cap_mim_m3_1 w=44 l=44

* replica of VREF for the n output, p follower then p diode at equal current
XMPA VSS VREF X X sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPB Y Y X X sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSX X PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* n diode one Vgs above the replica drives the n output
XMND G3 G3 Y Y sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMSG G3 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMKY Y NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.2 l=4 ad=0.638 as=0.638 pd=4.98 ps=4.98

* replica of VREF for the p output, n follower then n diode at equal current
XMNC VDD VREF XN XN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNDB YN YN XN XN sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMKX XN NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=4 ad=0.725 as=0.725 pd=5.58 ps=5.58

* p diode one Vsg below the replica drives the p output
XMPD G4 G4 YN YN sky130_fd_pr__pfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMSY YN PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMK4 G4 NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* output gate filters
* Each diode stack with its NB and PB sinks puts about 230 nV/rtHz on its gate at tt, so
* each output gate takes the diode voltage through 8 MOhm into 15 pF, a pole near 1.3 kHz.
* The resistor's own noise sees the same pole. The gates draw no current, so G3F and G4F
* sit exactly on G3 and G4, and the 15 pF also keeps the load on a plain 1/gm.
XRF3A G3 rf3a VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XRF3B rf3a rf3b VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XRF3C rf3b rf3c VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XRF3D rf3c G3F VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XCF3A G3F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF3B G3F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF3C G3F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XRF4A G4 rf4a VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XRF4B rf4a rf4b VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XRF4C rf4b rf4c VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XRF4D rf4c G4F VSS sky130_fd_pr__res_high_po w=0.35 l=2000
XCF4A G4F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF4B G4F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50
XCF4C G4F VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* class-AB output, twenty times the diodes
* About 2 kOhm keeps the signal that R2 returns to VCM, and so into IN and the wells, near 1%.
* The n output and its diode are 2 um long, since its flicker noise led once the gates were filtered.
XMOUTN VDD G3F VCM VCM sky130_fd_pr__nfet_g5v0d10v5 w=400 l=2 ad=116 as=116 pd=800.58 ps=800.58
XMOUTP VSS G4F VCM VCM sky130_fd_pr__pfet_g5v0d10v5 w=200 l=1 ad=58 as=58 pd=400.58 ps=400.58

* wire load estimates
C1 X VSS 20f
C2 Y VSS 20f
C3 G3 VSS 20f
C4 XN VSS 20f
C5 YN VSS 20f
C6 G4 VSS 20f
C7 G3F VSS 20f
C8 G4F VSS 20f
C9 rf3a VSS 20f
C10 rf3b VSS 20f
C11 rf3c VSS 20f
C12 rf4a VSS 20f
C13 rf4b VSS 20f
C14 rf4c VSS 20f

.ends vcmgen
