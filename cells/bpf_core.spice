.subckt bpf_core IN OUT VCM VREF VFP VFN VBP VBN NB PB LG VDD VSS

* first integrator, Y on the quiet divider tap
XA1 VREF X1 Z1 OUT NB PB VDD VSS cfoa

* second integrator, Y senses Z1 so the OUT load stays outside the loop
XA2 Z1 X2 Z2 W2 NB PB VDD VSS cfoa

* bandwidth resistor R0, IN straight into Z1
XR0 IN Z1 VBP VBN VCM VDD VSS quad_narrow

* R0 floor, 3.5 Mohm sets about 0.9 kHz with the quad off
XR0F1 IN r0f1 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F2 r0f1 r0f2 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F3 r0f2 r0f3 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F4 r0f3 r0f4 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F5 r0f4 r0f5 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F6 r0f5 r0f6 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F7 r0f6 r0f7 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F8 r0f7 r0f8 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F9 r0f8 r0f9 VSS sky130_fd_pr__res_high_po w=0.35 l=348
XR0F10 r0f9 Z1 VSS sky130_fd_pr__res_high_po w=0.35 l=348

* f0 resistors R1 (W2 to X1) and R2 (X2 to VCM), one control pair
XR1 W2 X1 G1N G1P VCM VDD VSS quad
XR2 X2 VCM G2N G2P VCM VDD VSS quad

* gate drives, R1 following W2 and R2 following OUT
* OUT carries the signal of X2, and neither X port may carry the coupling current, because each
* CFOA copies its X current into Z.
XG1 W2 VFP VFN G1N G1P VSS gatedrive
XG2 OUT VFP VFN G2N G2P VSS gatedrive

* R1 and R2 floors, 0.8 Mohm keeps f0 near 4 kHz with the quads off
XR1F1 W2 r1f1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR1F2 r1f1 X1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR2F1 X2 r2f1 VSS sky130_fd_pr__res_high_po w=0.35 l=400
XR2F2 r2f1 VCM VSS sky130_fd_pr__res_high_po w=0.35 l=400

* phase leads under C1 and C2
* A triode nMOS from each capacitor's bottom plate to VSS, its gate from a replica, follows 1/gm of a
* weak-inversion device and so rises with heat as the CFOAs' lag does. When slow and cold the replica
* also follows the CFOAs' starved up shifts, where the lag outgrows 1/gm.
XL c1 c2 LG PB VDD VSS lead

* integrating capacitors, forty 25 um units each, top plate on Z, bottom plate on its lead
* The unit is a quarter of the earlier 50 um one so that smaller capacitors can share its array.
XC1U1 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U2 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U3 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U4 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U5 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U6 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U7 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U8 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U9 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U10 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U11 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U12 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U13 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U14 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U15 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U16 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U17 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U18 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U19 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U20 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U21 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U22 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U23 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U24 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U25 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U26 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U27 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U28 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U29 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U30 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U31 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U32 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U33 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U34 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U35 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U36 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U37 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U38 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U39 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U40 Z1 c1 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U1 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U2 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U3 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U4 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U5 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U6 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U7 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U8 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U9 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U10 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U11 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U12 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U13 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U14 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U15 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U16 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U17 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U18 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U19 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U20 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U21 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U22 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U23 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U24 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U25 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U26 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U27 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U28 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U29 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U30 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U31 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U32 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U33 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U34 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U35 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U36 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U37 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U38 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U39 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U40 Z2 c2 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bpf_core
