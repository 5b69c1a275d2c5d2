.subckt gatedrive S VFP VFN GN GP VSS

* n gate, 0.68 of S above the corner
* Three MIM units from S over one to VSS, less the load of the quad gates and of the poly below,
* set about n/2 of the nMOS. Top plates face the gate, so each bottom plate loads S, a W output.
XCN1 GN S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN2 GN S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCN3 GN S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCNS GN VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* p gate, 0.60 of S above the corner
* Two units over one land the pMOS 6% under its n/2, which a scan of the quad bench found
* lower in HD2 at every corner than the n/2 ratio itself.
XCP1 GP S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCP2 GP S sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCPS GP VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* n gate DC from VFP
* Twelve 4.1 mm segments, 42 Mohm at ff_cold where RC is lowest, put the high-pass corner under
* 0.8 kHz at every corner. No DC current flows, so the gate sits at VFP. A longer line buys little,
* because its own capacitance to the substrate then sets the phase lead at 10 kHz.
XRN1 VFP rn1 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN2 rn1 rn2 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN3 rn2 rn3 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN4 rn3 rn4 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN5 rn4 rn5 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN6 rn5 rn6 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN7 rn6 rn7 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN8 rn7 rn8 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN9 rn8 rn9 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN10 rn9 rn10 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN11 rn10 rn11 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRN12 rn11 GN VSS sky130_fd_pr__res_high_po w=0.35 l=4100

* p gate DC from VFN
* Eight segments leave this corner at 1 to 1.5 kHz, above the n gate's, on purpose. Each gate's
* phase lead turns part of its device current into a second harmonic, of opposite sign for the
* n and p devices, and the larger p lead balances the stronger nMOS. HD2 of the quad current is
* then 4 to 7 dB lower at 10 kHz than with both corners under 1 kHz.
XRP1 VFN rp1 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRP2 rp1 rp2 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRP3 rp2 rp3 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRP4 rp3 rp4 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRP5 rp4 rp5 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRP6 rp5 rp6 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRP7 rp6 rp7 VSS sky130_fd_pr__res_high_po w=0.35 l=4100
XRP8 rp7 GP VSS sky130_fd_pr__res_high_po w=0.35 l=4100

.ends gatedrive
