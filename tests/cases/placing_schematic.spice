* a two-stage block and its cell, as the schematic holds them
.subckt stage IN OUT BIAS VDD VSS
XMN OUT IN s VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1
XRS s VSS VSS sky130_fd_pr__res_high_po w=1 l=60
XMP OUT BIAS VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4
.ends stage

.subckt block IN OUT BIAS VDD VSS
XS1 IN mid BIAS VDD VSS stage
XS2 mid OUT BIAS VDD VSS stage
* a chain whose inner net the drawing merges away
XR1 OUT tap VSS sky130_fd_pr__res_high_po w=0.35 l=100
XR2 tap VSS VSS sky130_fd_pr__res_high_po w=0.35 l=100
* two equal devices that no net tells apart
XMA OUT IN VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XMB VDD IN OUT VDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=2
XC OUT VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10
.ends block
