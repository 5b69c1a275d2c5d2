law: f0 and bandwidth against the quad laws
.include fixture.sp
.csparam nominal={vcnom}

* replicas held at the controls and at a copy of VCM, so they draw nothing from the channel
ecopy copy 0 vcm 0 1
vbench2 bench2 0 {vdd}
ibias2 bench2 ibias2 5u
rbias2 bench2 ibias2 100meg
xbias2 ibias2 nb2 pb2 vdd 0 bias

* R1 and R2 quad with its floor, as drawn in bpf_core
* Its gates sit on the control lines without the gate drive. At zero drain-source voltage the
* gate moves no current, so the signal-following part adds no small-signal conductance.
vr1 r1a copy dc 0 ac 1
xr1 r1a copy vfp vfn copy vdd 0 quad
xr1f1 r1a r1m 0 sky130_fd_pr__res_high_po w=0.35 l=400
xr1f2 r1m copy 0 sky130_fd_pr__res_high_po w=0.35 l=400

* R0 quad with its floor
vr0 r0a copy dc 0 ac 1
xr0 r0a copy vbp vbn copy vdd 0 quad_narrow
xr0f1 r0a r0m1 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f2 r0m1 r0m2 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f3 r0m2 r0m3 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f4 r0m3 r0m4 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f5 r0m4 r0m5 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f6 r0m5 r0m6 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f7 r0m6 r0m7 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f8 r0m7 r0m8 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f9 r0m8 r0m9 0 sky130_fd_pr__res_high_po w=0.35 l=348
xr0f10 r0m9 copy 0 sky130_fd_pr__res_high_po w=0.35 l=348

* one integrating capacitor, forty units
vc1 c1a 0 dc 0 ac 1
xc1u1 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u2 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u3 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u4 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u5 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u6 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u7 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u8 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u9 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u10 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u11 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u12 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u13 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u14 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u15 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u16 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u17 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u18 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u19 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u20 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u21 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u22 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u23 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u24 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u25 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u26 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u27 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u28 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u29 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u30 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u31 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u32 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u33 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u34 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u35 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u36 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u37 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u38 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u39 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u40 c1a 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* CFOA ports: X and W driven by test currents, Z held at VCM
ehold hold 0 vcm 0 1
ix 0 xport dc 0 ac 1
iw 0 wport dc 0 ac 1
xport copy xport hold wport nb2 pb2 vdd 0 cfoa

* VCM pin resistance, by a test current in its own analysis
ivcm 0 vcm dc 0 ac 0

.control
set num_threads=1
shell rm -f law.txt
let half = vddc/2
let middle = (0.7 + half)/2
set vclist = ( 0.7 "$&middle" "$&half" )

* f0 at three VC settings
let index = 0
foreach vc $vclist
  alter vfp dc = $vc
  let vcneg = -$vc
  alter vfn dc = $&vcneg
  ac dec 200 1k 1meg
  write law_f0_{$&index}.raw v(out) i(vr1) i(vr0) i(vc1) v(xport) v(wport)
  echo "f0 $&index $vc" >> law.txt
  setplot const
  destroy all
  let index = index + 1
end
let nominalneg = -nominal
alter vfp dc = $&nominal
alter vfn dc = $&nominalneg

* bandwidth at three VC0 settings
let index = 0
foreach vc0 $vclist
  alter vbp dc = $vc0
  let vc0neg = -$vc0
  alter vbn dc = $&vc0neg
  ac dec 200 1k 1meg
  write law_bw_{$&index}.raw v(out) i(vr1) i(vr0) i(vc1) v(xport) v(wport)
  echo "bw $&index $vc0" >> law.txt
  setplot const
  destroy all
  let index = index + 1
end

* VCM pin resistance
alter @vin[acmag] = 0
alter @ivcm[acmag] = 1
ac dec 200 1k 1meg
write law_vcm.raw v(vcm)
.endc
.end
