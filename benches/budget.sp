budget: the block terms of the f0 law at the nominal controls
.include ../cells/quad.spice
.include ../cells/gatedrive.spice
.include ../cells/cfoa.spice
.include ../cells/bias.spice
.include ../cells/vcmgen.spice
.csparam vddc={vdd}

* the channel fixture's nominal f0 control
.param vcnom=1.10
.csparam nominal={vcnom}

* supply and mid-rail
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* control DACs about mid-rail, 10 kohm each
vfp dacfp vcm dc {vcnom}
rfp dacfp vfp 10k
vfn dacfn vcm dc {-vcnom}
rfn dacfn vfn 10k

* R1 and R2 replicas, each quad with its own gate drive, current sensed at the mid-rail end
va1 a1 vcm dc 0 ac 1
vb1 b1 vcm 0
xq1 a1 b1 g1n g1p vcm vdd 0 quad
xg1 a1 vfp vfn g1n g1p 0 gatedrive
va2 a2 vcm dc 0 ac 1
vb2 b2 vcm 0
xq2 a2 b2 g2n g2p vcm vdd 0 quad
xg2 a2 vfp vfn g2n g2p 0 gatedrive

* R1F and R2F floors
vf1 f1 vcm dc 0 ac 1
xf1a f1 fm1 0 sky130_fd_pr__res_high_po w=0.35 l=400
xf1b fm1 fs1 0 sky130_fd_pr__res_high_po w=0.35 l=400
vs1 fs1 vcm 0
vf2 f2 vcm dc 0 ac 1
xf2a f2 fm2 0 sky130_fd_pr__res_high_po w=0.35 l=400
xf2b fm2 fs2 0 sky130_fd_pr__res_high_po w=0.35 l=400
vs2 fs2 vcm 0

* C1 and C2 arrays, forty units each, top plate on the signal at mid-rail
vc1 c1 0 dc {vdd/2} ac 1
xc1u1 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u2 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u3 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u4 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u5 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u6 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u7 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u8 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u9 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u10 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u11 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u12 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u13 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u14 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u15 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u16 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u17 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u18 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u19 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u20 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u21 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u22 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u23 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u24 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u25 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u26 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u27 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u28 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u29 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u30 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u31 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u32 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u33 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u34 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u35 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u36 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u37 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u38 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u39 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc1u40 c1 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
vc2 c2 0 dc {vdd/2} ac 1
xc2u1 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u2 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u3 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u4 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u5 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u6 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u7 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u8 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u9 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u10 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u11 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u12 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u13 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u14 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u15 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u16 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u17 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u18 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u19 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u20 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u21 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u22 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u23 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u24 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u25 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u26 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u27 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u28 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u29 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u30 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u31 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u32 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u33 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u34 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u35 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u36 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u37 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u38 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u39 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25
xc2u40 c2 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* CFOA1 and CFOA2 on one bias, as in the core
vbench bench 0 {vdd}
ibias bench ibias 5u
rbias bench ibias 100meg
xbias ibias nb pb vdd 0 bias

* test currents into X and W with Z held at mid-rail, then Y and Z driven for their capacitance
vy1 y1 vcm dc 0 ac 0
ix1 0 x1 dc 0 ac 1
vz1 z1 vcm dc 0 ac 0
iw1 0 w1 dc 0 ac 1
xa1 y1 x1 z1 w1 nb pb vdd 0 cfoa
vy2 y2 vcm dc 0 ac 0
ix2 0 x2 dc 0 ac 1
vz2 z2 vcm dc 0 ac 0
iw2 0 w2 dc 0 ac 1
xa2 y2 x2 z2 w2 nb pb vdd 0 cfoa

* mid-rail buffer on the same bias, a test current into its output for the resistance in series with R2
xvcm vcmout vref nb pb vdd 0 vcmgen
ivcm 0 vcmout dc 0 ac 1

.control
set num_threads=1
set frequency = 14k
let omega = 2*pi*14k
let step = 0.025
echo "control_v = $&nominal"
echo "step_v = $&step"
let shift = 0.005
let mobility = 0.01
echo "shift_v = $&shift"
echo "mobility_step = $&mobility"
let common = 0

* R1's terminals sit at X1, which follows VREF, while its gates and well take VCM
* R2's sit at X2 and VCM, since Z2 integrates until X2 meets VCM.
op
let vcm_offset_mv = 1000*(v(vcmout) - v(vref))
let x1_offset_mv = 1000*(v(x1) - v(y1))
let x2_offset_mv = 1000*(v(x2) - v(y2))
echo "vcm_offset_mv = $&vcm_offset_mv"
echo "x1_offset_mv = $&x1_offset_mv"
echo "x2_offset_mv = $&x2_offset_mv"
let const.common = (x1_offset_mv - vcm_offset_mv)/1000
let r1_common_mv = 1000*const.common
echo "r1_common_mv = $&r1_common_mv"
destroy all

* quads, floors, arrays and ports at the nominal controls
ac lin 1 $frequency $frequency
let quad1_g_us = 1e6*abs(real(i(vb1)))
let quad2_g_us = 1e6*abs(real(i(vb2)))
let floor1_g_us = 1e6*abs(real(i(vs1)))
let floor2_g_us = 1e6*abs(real(i(vs2)))
let mim1_pf = 1e12*abs(imag(i(vc1)))/omega
let mim2_pf = 1e12*abs(imag(i(vc2)))/omega
let rx1_ohm = abs(real(v(x1)))
let rx2_ohm = abs(real(v(x2)))
let rw1_ohm = abs(real(v(w1)))
let rw2_ohm = abs(real(v(w2)))
let rvcm_ohm = abs(real(v(vcmout)))
echo "quad1_g_us = $&quad1_g_us"
echo "quad2_g_us = $&quad2_g_us"
echo "floor1_g_us = $&floor1_g_us"
echo "floor2_g_us = $&floor2_g_us"
echo "mim1_pf = $&mim1_pf"
echo "mim2_pf = $&mim2_pf"
echo "rx1_ohm = $&rx1_ohm"
echo "rx2_ohm = $&rx2_ohm"
echo "rw1_ohm = $&rw1_ohm"
echo "rw2_ohm = $&rw2_ohm"
echo "rvcm_ohm = $&rvcm_ohm"
destroy all

* Y and Z port capacitance, X and W left to follow
alter @ix1[acmag] = 0
alter @ix2[acmag] = 0
alter @iw1[acmag] = 0
alter @iw2[acmag] = 0
alter @ivcm[acmag] = 0
alter @vy1[acmag] = 1
alter @vy2[acmag] = 1
alter @vz1[acmag] = 1
alter @vz2[acmag] = 1
ac lin 1 $frequency $frequency
let y1_pf = 1e12*abs(imag(i(vy1)))/omega
let y2_pf = 1e12*abs(imag(i(vy2)))/omega
let z1_pf = 1e12*abs(imag(i(vz1)))/omega
let z2_pf = 1e12*abs(imag(i(vz2)))/omega
echo "y1_pf = $&y1_pf"
echo "y2_pf = $&y2_pf"
echo "z1_pf = $&z1_pf"
echo "z2_pf = $&z2_pf"
destroy all

* quad conductance 25 mV either side of the nominal control, for its slope and threshold
foreach sign -1 1
  let vc = nominal + $sign*step
  let vcneg = -vc
  alter vfp dc = $&vc
  alter vfn dc = $&vcneg
  ac lin 1 $frequency $frequency
  let g1 = 1e6*abs(real(i(vb1)))
  let g2 = 1e6*abs(real(i(vb2)))
  if $sign < 0
    echo "quad1_g_low_us = $&g1"
    echo "quad2_g_low_us = $&g2"
  else
    echo "quad1_g_high_us = $&g1"
    echo "quad2_g_high_us = $&g2"
  end
  destroy all
end
let nominalneg = -nominal
alter vfp dc = $&nominal
alter vfn dc = $&nominalneg

* threshold of every quad device, mismatch included
foreach quad xq1 xq2
  foreach device xmn1a xmn1b xmn2a xmn2b xmtn1 xmtn2
    let draw = 1000*@m.{$quad}.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto]
    echo "{$quad}_{$device}_delvto_mv = $&draw"
  end
  foreach device xmp1 xmp2 xmtp1 xmtp2
    let draw = 1000*@m.{$quad}.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto]
    echo "{$quad}_{$device}_delvto_mv = $&draw"
  end
end

* quad conductance with each device group's threshold 5 mV up, then with 1% more mobility
foreach device xmn1a xmn1b xmn2a xmn2b
  let moved = @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] + const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&moved
end
ac lin 1 $frequency $frequency
let g1 = 1e6*abs(real(i(vb1)))
echo "quad1_g_main_n_us = $&g1"
destroy all
foreach device xmn1a xmn1b xmn2a xmn2b
  let moved = @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] - const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&moved
end

foreach device xmp1 xmp2
  let moved = @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] + const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&moved
end
ac lin 1 $frequency $frequency
let g1 = 1e6*abs(real(i(vb1)))
echo "quad1_g_main_p_us = $&g1"
destroy all
foreach device xmp1 xmp2
  let moved = @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] - const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&moved
end

foreach device xmtn1 xmtn2
  let moved = @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] + const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&moved
end
ac lin 1 $frequency $frequency
let g1 = 1e6*abs(real(i(vb1)))
echo "quad1_g_top_n_us = $&g1"
destroy all
foreach device xmtn1 xmtn2
  let moved = @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] - const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&moved
end

foreach device xmtp1 xmtp2
  let moved = @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] + const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&moved
end
ac lin 1 $frequency $frequency
let g1 = 1e6*abs(real(i(vb1)))
echo "quad1_g_top_p_us = $&g1"
destroy all
foreach device xmtp1 xmtp2
  let moved = @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] - const.shift
  alter @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&moved
end

* R1 replica with its terminals where the channel holds them, at X1 against VCM
alter va1 dc = $&common
alter vb1 dc = $&common
ac lin 1 $frequency $frequency
let g1 = 1e6*abs(real(i(vb1)))
echo "quad1_g_common_us = $&g1"
destroy all
alter va1 dc = 0
alter vb1 dc = 0

let raised = 1 + const.mobility
foreach device xmn1a xmn1b xmn2a xmn2b xmtn1 xmtn2
  alter @m.xq1.{$device}.msky130_fd_pr__nfet_g5v0d10v5[mulu0] = $&raised
end
foreach device xmp1 xmp2 xmtp1 xmtp2
  alter @m.xq1.{$device}.msky130_fd_pr__pfet_g5v0d10v5[mulu0] = $&raised
end
ac lin 1 $frequency $frequency
let g1 = 1e6*abs(real(i(vb1)))
echo "quad1_g_mobility_us = $&g1"
.endc
.end
