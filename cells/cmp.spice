.subckt cmp INP INN Q NB PB VDD VDDD VSS

* tail, 1 uA from the 5 um NB diode at 5 uA
XMT tail NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input pair in weak inversion, 160 um2 each, since the gain ahead divides its offset only by 25
XM1 x1 INP tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 x2 INN tail VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* diode loads, 16 um2 so that their mismatch holds the hysteresis ratio, short enough to keep x fast
XM3 x1 x1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 x2 x2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* cross-coupled loads at 1.05 times the diodes, a few mV of hysteresis at the pair
XM5 x1 x2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=4 ad=1.22 as=1.22 pd=8.98 ps=8.98
XM6 x2 x1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=4 ad=1.22 as=1.22 pd=8.98 ps=8.98

* output stage, copies of the diode currents, o high when INP is above INN
XM7 y x2 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM8 o x1 VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM9 y y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XM10 o y VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58

* restoring inverter on VDD, narrow so that o's slow edges cost little crossing current
XMIP ob o VDD VDD sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XMIN ob o VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* last inverter on VDDD, thick oxide so that ob's 3.3 V swing reaches no thin gate
* The pmos sees ob at VDD with its source at VDDD and stays off.
XMQP Q ob VDDD VDDD sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMQN Q ob VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* wire load estimates
C0 tail VSS 10f
C1 x1 VSS 10f
C2 x2 VSS 10f
C3 y VSS 10f
C4 o VSS 10f
C5 ob VSS 10f
C6 Q VSS 20f

.ends cmp
