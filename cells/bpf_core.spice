.subckt bpf_core IN OUT VCM VREF VFP VFN VBP VBN NB PB VDD VSS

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

* phase-lead resistors in series with C1 and C2
* Their 1.12 kOhm zero at about 2.8 MHz cancels the CFOAs' excess phase, which grows with f as the lead does.
* The value is set on the extraction, whose wiring adds lag at ff_hot. At 0.84 kOhm the drawn loop
* rings up there, while the band at tt opens 8% past its law at 1.12 kOhm.
XRC1 Z1 c1 VSS sky130_fd_pr__res_high_po w=1.41 l=3.7
XRC2 Z2 c2 VSS sky130_fd_pr__res_high_po w=1.41 l=3.7

* integrating capacitors, forty 25 um units each, top plate on the signal
* The unit is a quarter of the earlier 50 um one so that smaller capacitors can share its array.
XC1U1 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U2 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U3 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U4 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U5 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U6 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U7 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U8 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U9 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U10 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U11 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U12 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U13 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U14 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U15 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U16 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U17 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U18 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U19 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U20 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U21 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U22 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U23 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U24 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U25 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U26 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U27 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U28 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U29 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U30 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U31 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U32 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U33 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U34 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U35 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U36 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U37 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U38 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U39 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC1U40 c1 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U1 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U2 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U3 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U4 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U5 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U6 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U7 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U8 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U9 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U10 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U11 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U12 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U13 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U14 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U15 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U16 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U17 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U18 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U19 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U20 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U21 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U22 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U23 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U24 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U25 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U26 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U27 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U28 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U29 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U30 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U31 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U32 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U33 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U34 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U35 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U36 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U37 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U38 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U39 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XC2U40 c2 VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.ends bpf_core
