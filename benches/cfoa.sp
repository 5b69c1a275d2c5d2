cfoa block bench
.include ../cells/cfoa.spice
.include ../cells/bias.spice

.param vcm={vdd/2}
vcm vcm 0 {vcm}

* operating point, headroom and the X follower, X into 80 kOhm, Z held at Y
vdut vdut 0 {vdd}
vbias1 vdd1 0 {vdd}
ibias1 vdd1 ibias1 5u
rbias1 vdd1 ibias1 100Meg
xbias1 ibias1 nb1 pb1 vdd1 0 bias
vy y vcm dc 0 ac 1
vx x xr dc 0
rx xr vcm 80k
vz z y dc 0
rw w vcm 1Meg
cw w vcm 10p
xdut y x z w nb1 pb1 vdut 0 cfoa

* current into X for rx and the current gain, Z held at VCM
vbias2 vdd2 0 {vdd}
ibias2 vdd2 ibias2 5u
rbias2 vdd2 ibias2 100Meg
xbias2 ibias2 nb2 pb2 vdd2 0 bias
iac vcm xac dc 0 ac 1
vzac zac vcm dc 0
rwac wac vcm 1Meg
cwac wac vcm 10p
xac vcm xac zac wac nb2 pb2 vdd2 0 cfoa

* voltage on Z for the Z-port resistance, the W follower and the Z noise
* the X load is noiseless so that only the cell's own noise reaches Z
vbias3 vdd3 0 {vdd}
ibias3 vdd3 ibias3 5u
rbias3 vdd3 ibias3 100Meg
xbias3 ibias3 nb3 pb3 vdd3 0 bias
rxzo xzo vcm 160k noisy=0
vzo zo vcm dc 0 ac 1
rwzo wzo vcm 1Meg
cwzo wzo vcm 10p
xzo vcm xzo zo wzo nb3 pb3 vdd3 0 cfoa
hzn zn 0 vzo 1e12

* excess phase at the top of the tuning range, where R1 and R2 fall to about 50 kOhm
* X driven through 50 kOhm with Z held at VCM gives the current phase and the X-port impedance
vbias4 vdd4 0 {vdd}
ibias4 vdd4 ibias4 5u
rbias4 vdd4 ibias4 100Meg
xbias4 ibias4 nb4 pb4 vdd4 0 bias
vsx sx vcm dc 0 ac 1
rsx sx xl 50k
vzl zl vcm dc 0
rwl wl vcm 1Meg
cwl wl vcm 10p
xlx vcm xl zl wl nb4 pb4 vdd4 0 cfoa

* Z driven with W into 50 kOhm and 10 pF
vbias5 vdd5 0 {vdd}
ibias5 vdd5 ibias5 5u
rbias5 vdd5 ibias5 100Meg
xbias5 ibias5 nb5 pb5 vdd5 0 bias
rxw xw vcm 50k
vzw zw vcm dc 0 ac 1
rww ww vcm 50k
cww ww vcm 10p
xlw vcm xw zw ww nb5 pb5 vdd5 0 cfoa

* current into W with Z held at VCM for the W-port impedance
vbias6 vdd6 0 {vdd}
ibias6 vdd6 ibias6 5u
rbias6 vdd6 ibias6 100Meg
xbias6 ibias6 nb6 pb6 vdd6 0 bias
rxp xp vcm 50k
vzp zp vcm dc 0
iwp vcm wp dc 0 ac 1
xlp vcm xp zp wp nb6 pb6 vdd6 0 cfoa

.control
set num_threads=1
let worst = 10
let x_low = 0
let x_high = 0
let ix_low = 0
let ix_high = 0
let w_low = 0
let w_high = 0

* quiescent point
op
let x_quiescent_ua = 1e6*@m.xdut.xmxn.msky130_fd_pr__nfet_g5v0d10v5[id]
let supply_ua = -1e6*i(vdut)
let x_offset_mv = 1000*(v(x) - v(y))
let w_offset_mv = 1000*(v(w) - v(z))
let iz_offset_na = 1e9*(i(vz) - i(vx))
echo "x_quiescent_ua = $&x_quiescent_ua"
echo "supply_ua = $&supply_ua"
echo "x_offset_mv = $&x_offset_mv"
echo "w_offset_mv = $&w_offset_mv"
echo "iz_offset_na = $&iz_offset_na"

* headroom and follower slopes at both ends of the swing
foreach swing -0.1 0.1
  alter vy dc=$swing
  op
  let margin = vector(42)
  let margin[0] = abs(@m.xdut.xmrn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmrn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[1] = abs(@m.xdut.xmbn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmbn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[2] = abs(@m.xdut.xmrp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmrp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[3] = abs(@m.xdut.xmrpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmrpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[4] = abs(@m.xdut.xmbp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmbp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[5] = abs(@m.xdut.xmfk.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmfk.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[6] = abs(@m.xdut.xmsk.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmsk.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[7] = abs(@m.xdut.xmra.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmra.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[8] = abs(@m.xdut.xmkr.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmkr.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[9] = abs(@m.xdut.xmna.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmna.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[10] = abs(@m.xdut.xmnm.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnm.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[11] = abs(@m.xdut.xmpa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpa.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[12] = abs(@m.xdut.xmsa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmsa.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[13] = abs(@m.xdut.xmfa.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmfa.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[14] = abs(@m.xdut.xmca.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmca.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[15] = abs(@m.xdut.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmfb.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[16] = abs(@m.xdut.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmsb.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[17] = abs(@m.xdut.xmxn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmxn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[18] = abs(@m.xdut.xmxp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmxp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[19] = abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmxpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[20] = abs(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmp1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[21] = abs(@m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmp2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[22] = abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpc1.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[23] = abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpc2.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[24] = abs(@m.xdut.xmpf.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpf.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[25] = abs(@m.xdut.xmpb.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmpb.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[26] = abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[27] = abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmn2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[28] = abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnc1.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[29] = abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnc2.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[30] = abs(@m.xdut.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmnd.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[31] = abs(@m.xdut.xmns.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmns.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[32] = abs(@m.xdut.xmno.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmno.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[33] = abs(@m.xdut.xmsaw.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmsaw.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[34] = abs(@m.xdut.xmfaw.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmfaw.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[35] = abs(@m.xdut.xmcaw.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmcaw.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[36] = abs(@m.xdut.xmfbw.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmfbw.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[37] = abs(@m.xdut.xmsbw.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmsbw.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[38] = abs(@m.xdut.xmwn.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmwn.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[39] = abs(@m.xdut.xmwp.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmwp.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let margin[40] = abs(@m.xdut.xmwnc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xmwnc.msky130_fd_pr__nfet_g5v0d10v5[vdsat])
  let margin[41] = abs(@m.xdut.xmwpc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xmwpc.msky130_fd_pr__pfet_g5v0d10v5[vdsat])
  let low = vecmin(margin)
  if low < const.worst
    let const.worst = low
  end
  if $swing < 0
    let const.x_low = v(x)
    let const.ix_low = i(vx)
    let const.w_low = v(w)
  else
    let const.x_high = v(x)
    let const.ix_high = i(vx)
    let const.w_high = v(w)
  end
  let follow_x_mv = 1000*(v(x) - v(y))
  let follow_w_mv = 1000*(v(w) - v(z))
  let iz_error_pct = 100*(i(vz)/i(vx) - 1)
  echo "swing $swing V: x-y $&follow_x_mv mV, w-z $&follow_w_mv mV, iz/ix-1 $&iz_error_pct %, margin $&low V"
end
let headroom_mv = 1000*const.worst
echo "headroom_mv = $&headroom_mv"

* small signal
ac dec 20 1k 100Meg
let izix = -i(vzac)
let yz = -i(vzo)/v(zo)
meas ac rx_ohm find vm(xac) at=20k
meas ac iz_over_ix find vm(izix) at=20k
meas ac phase_xz find vp(izix) at=40k
meas ac izix_peak_db max vdb(izix) from=100k to=100Meg
meas ac gz_real find vr(yz) at=20k
meas ac wz_peak_db max vdb(wzo) from=1Meg to=100Meg
meas ac phase_zw find vp(wzo) at=40k
let z_mohm = 1e-6/gz_real
let phase_xz_deg = phase_xz*180/pi
let phase_zw_deg = phase_zw*180/pi
let phase_lag_deg = -phase_xz_deg - phase_zw_deg
echo "rx_ohm = $&rx_ohm"
echo "iz_over_ix = $&iz_over_ix"
echo "phase_xz_deg = $&phase_xz_deg"
echo "izix_peak_db = $&izix_peak_db"
echo "z_mohm = $&z_mohm"
echo "wz_peak_db = $&wz_peak_db"
echo "phase_zw_deg = $&phase_zw_deg"
echo "phase_lag_deg = $&phase_lag_deg"

* follower gains into their loads
* The channel's laws carry rx as a series resistance, so the X gain adds back the rx drop of the 80 kOhm load current.
let x_thevenin = (v(x) + v(xac)*i(vx))/v(y)
meas ac x_gain find vm(x_thevenin) at=20k
meas ac w_gain find vm(wzo) at=20k
let x_gain_swing = (const.x_high - const.x_low + rx_ohm*(const.ix_high - const.ix_low))/0.2
let w_gain_swing = (const.w_high - const.w_low)/0.2
echo "x_gain = $&x_gain"
echo "w_gain = $&w_gain"
echo "x_gain_swing = $&x_gain_swing"
echo "w_gain_swing = $&w_gain_swing"

* excess phase the filter sees at 70 kHz, the port terms as Im(Z)/50 kOhm
let ixl = (v(sx) - v(xl))/50k
let izxl = -i(vzl)/ixl
let zxl = v(xl)/ixl
meas ac lag_xz find vp(izxl) at=70k
meas ac lag_zw find vp(ww) at=70k
let zx_reactance = imag(zxl)
let zw_reactance = imag(v(wp))
meas ac zx_imag find zx_reactance at=70k
meas ac zw_imag find zw_reactance at=70k
let lag_xz_deg = -lag_xz*180/pi
let lag_zw_deg = -lag_zw*180/pi
let lag_zx_deg = zx_imag/50k*180/pi
let lag_zw_port_deg = zw_imag/50k*180/pi
let lag_total_deg = lag_xz_deg + lag_zw_deg + lag_zx_deg + lag_zw_port_deg
echo "lag_xz_deg = $&lag_xz_deg"
echo "lag_zw_deg = $&lag_zw_deg"
echo "lag_zx_deg = $&lag_zx_deg"
echo "lag_zw_port_deg = $&lag_zw_port_deg"
echo "lag_total_deg = $&lag_total_deg"

* z-port noise current, 1 V on zn per pA
noise v(zn) vzo lin 3 10k 30k
setplot previous
let zout_noise_pa = onoise_spectrum[1]
echo "zout_noise_pa = $&zout_noise_pa"
.endc
.end
