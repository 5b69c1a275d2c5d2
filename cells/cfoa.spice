.subckt cfoa Y X Z W NB PB VDD VSS

* replica of the x-stage nmos at its current density, 0.9 uA
XMRN VDD VDD vn vn sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMBN vn NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* replica of the x-stage pmos at its current density, 1.15 uA
* l=1 since the pmos at l=0.5 has too little intrinsic gain for a 0.995 follower
XMRP vc VSS vp vp sky130_fd_pr__pfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* cascode gated at VSS, wide so the replica keeps about 0.15 V, the same vsd as the x and w stages
XMRPC VSS VSS vc vc sky130_fd_pr__pfet_g5v0d10v5 w=60 l=0.5 ad=17.4 as=17.4 pd=120.58 ps=120.58
XMBP vp PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gate one fb drop below vn, fb density at a quarter of the width
XMFK VDD vn vk vk sky130_fd_pr__nfet_g5v0d10v5 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMSK vk vp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=3 l=16 ad=0.87 as=0.87 pd=6.58 ps=6.58
* source copy of the follower, its cascode gives it the vsd the follower sees
XMRA ra vn VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
XMKR na vk ra ra sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 ad=29 as=29 pd=200.58 ps=200.58
* long-l mirror that hands the copied current to the followers
XMNA na na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNM pa na VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMPA pa pa VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58

* y level shift up, long-l source so the follower current does not move with Y
* twice the replica current, so the x-stage gate sees half the source resistance
XMSA a paquiet VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMFA q Y a a sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
* cascode with its gate on b, so the follower keeps about the vsd of its source copy
XMCA VSS b q q sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* y level shift down, l=16 so the sink holds its current while b swings, 3.1 uA for the same reason
XMFB VDD Y b b sky130_fd_pr__nfet_g5v0d10v5 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSB b vp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58

* x stage, 5x and 3.75x the replicas
XMXN d a X X sky130_fd_pr__nfet_g5v0d10v5 w=50 l=2 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMXP ex b X X sky130_fd_pr__pfet_g5v0d10v5 w=150 l=1 ad=43.5 as=43.5 pd=300.58 ps=300.58
* cascode on b, keeps the pmos vsd constant as X moves
* w=200 splits the ss_hot drop between the x pmos and its cascode, both above 50 mV
XMXPC e b ex ex sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* upper mirror, 0.45 V overdrive and 0.3 V of poly degeneration for noise
XRP1 VDD r1 VSS sky130_fd_pr__res_high_po w=1 l=220
XRP2 VDD r2 VSS sky130_fd_pr__res_high_po w=1 l=220
XMP1 s1 g r1 r1 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=6 ad=2.03 as=2.03 pd=14.58 ps=14.58
XMP2 s2 g r2 r2 sky130_fd_pr__pfet_g5v0d10v5 w=7 l=6 ad=2.03 as=2.03 pd=14.58 ps=14.58
* cascodes on the mirror gate, wide so their vsg leaves the mirror about 0.15 V of margin
XMPC1 d g s1 s1 sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
XMPC2 Z g s2 s2 sky130_fd_pr__pfet_g5v0d10v5 w=75 l=0.5 ad=21.75 as=21.75 pd=150.58 ps=150.58
* level-shifted gate drive, holds d about 0.8 V below VDD
* 1.9 uA in the follower moves the g pole far enough to shrink XCD
XMPF VDD d g g sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMPB g NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* lower mirror, 0.45 V overdrive and 0.35 V of poly degeneration for noise
XRN1 u1 VSS VSS sky130_fd_pr__res_high_po w=1 l=240
XRN2 u2 VSS VSS sky130_fd_pr__res_high_po w=1 l=240
XMN1 t1 h u1 u1 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMN2 t2 h u2 u2 sky130_fd_pr__nfet_g5v0d10v5 w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMNC1 e h t1 t1 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
XMNC2 Z h t2 t2 sky130_fd_pr__nfet_g5v0d10v5 w=35 l=1 ad=10.15 as=10.15 pd=70.58 ps=70.58
* level-shift diode in weak inversion, e sits about 0.15 V above the cascode sources
* w=50 and cascodes of w=35 lower e for the x cascode's headroom and cut the e junctions
XMND h h e e sky130_fd_pr__nfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMNS h PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* returns the diode current at the output cascode source, so Z carries only the x current
XMNO t2 PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* z level shift up, same scheme as the y level shift
XMSAW aw paquiet VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=32 l=8 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMFAW qw Z aw aw sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58
XMCAW VSS bw qw qw sky130_fd_pr__pfet_g5v0d10v5 w=200 l=0.5 ad=58 as=58 pd=400.58 ps=400.58

* z level shift down
XMFBW VDD Z bw bw sky130_fd_pr__nfet_g5v0d10v5 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58
XMSBW bw vp VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=24 l=16 ad=6.96 as=6.96 pd=48.58 ps=48.58

* w stage, 15x and 11.4x the replicas, about 2.1 kOhm so the 10 pF load costs 0.5 degree at 70 kHz
XMWN k aw W W sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58
XMWP kp bw W W sky130_fd_pr__pfet_g5v0d10v5 w=456 l=1 ad=132.24 as=132.24 pd=912.58 ps=912.58
* holds the nmos drain near the replica vds
XMWNC VDD VDD k k sky130_fd_pr__nfet_g5v0d10v5 w=150 l=2 ad=43.5 as=43.5 pd=300.58 ps=300.58
* cascode on bw, replica cascode density, keeps the pmos vsd constant as W moves
XMWPC VSS bw kp kp sky130_fd_pr__pfet_g5v0d10v5 w=684 l=0.5 ad=198.36 as=198.36 pd=1368.58 ps=1368.58

* mirror loop compensation, small since the gate drives are fast
XCD VDD d sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCE e VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2

* low-pass on the follower mirror line, 8.0 MOhm into 20.2 pF, a pole near 1.0 kHz
* pa carries the noise of the replicas, their sinks and the na/pa mirror into the level-shift sources
* Above the pole the resistor's own noise falls as 1/(R C^2), so the MIM takes about two thirds of the area.
XRPA pa paquiet VSS sky130_fd_pr__res_high_po w=0.35 l=8000
* 25 um units share the rows with the transistors, where larger plates moved more of the CFOA's wiring
XCPA1 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA2 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA3 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA4 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA5 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA6 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA7 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA8 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA9 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA10 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA11 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA12 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA13 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA14 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA15 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPA16 paquiet VDD sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends cfoa
