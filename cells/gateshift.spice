.subckt gateshift VFN PGATE PB VDD VSS

* PGATE = VFN + Vgs(n) - Vsg(p) at equal replica currents, so both halves of each quad get the same
* overdrive at the low end, where |Vthp| - Vthn would otherwise leave the pMOS nearly off. Each
* replica is a quad device of the same size in a well tied to its source, as the quad devices run.
XMRN SHIFT SHIFT VFN VFN sky130_fd_pr__nfet_g5v0d10v5 w=0.7 l=10.5 ad=0.203 as=0.203 pd=1.98 ps=1.98
XMRP PGATE PGATE SHIFT SHIFT sky130_fd_pr__pfet_g5v0d10v5 w=0.7 l=3.05 ad=0.203 as=0.203 pd=1.98 ps=1.98

* replica currents
* At about 0.35 uA a replica the gap follows the corner spread of the quad's own best pMOS
* offset at 10 kHz.
* The n replica carries the two sources less the sink, and that current flows out through VFN.
XMRS1 SHIFT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS2 SHIFT PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRS3 SINK PB VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=12 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRD SINK SINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMRM PGATE SINK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* top-end clamp onto VFN
* Near VC = VDD/2 VFN is within tens of mV of VSS and the sink cannot pull PGATE below it. This
* device, ten sink units wide, then ties PGATE to VFN so the quads keep their full top overdrive.
* It turns off as VFN rises, about a decade every 50 to 75 mV.
XMRC PGATE SINK VFN VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
.ends gateshift
