quad: distortion of one quad at the 10 kHz conductance
.include ../cells/quad.spice
.include ../cells/gatedrive.spice
.csparam vddc={vdd}

* supply and mid-rail
vdd vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* control DACs about mid-rail, 10 kohm each
vfp dacfp vcm dc 1.04
rfp dacfp vfp 10k
vfn dacfn vcm dc -1.04
rfn dacfn vfn 10k

* quad between the moving terminal A and mid-rail, current sensed in VB
va a vcm dc 0 ac 1 sin(0 0 10k)
vb b vcm 0
xdut a b gn gp vcm vdd 0 quad
xdrive a vfp vfn gn gp 0 gatedrive

* R1F floor beside the quad, current sensed in VF
vf f vcm 0
xfloor1 a fm 0 sky130_fd_pr__res_high_po w=0.35 l=400
xfloor2 fm f 0 sky130_fd_pr__res_high_po w=0.35 l=400

* one unit of the integrating capacitor
vc c 0 dc 0 ac 1
xcunit c 0 sky130_fd_pr__cap_mim_m3_1 w=25 l=25

.control
set num_threads=1

* conductance the quad must give at 10 kHz
ac lin 1 10k 10k
let cint = 40*abs(imag(i(vc)))/(2*pi*10k)
let gfloor = abs(real(i(vf)))
let gtarget = 2*pi*10k*cint - gfloor
let cint_pf = cint*1e12
let gfloor_us = gfloor*1e6
let gquad_us = gtarget*1e6
print cint_pf gfloor_us gquad_us
set gtarget = "$&gtarget"
destroy all

* control voltage for it
let half = vddc/2
set low = 0.3
set high = "$&half"
repeat 20
  let vc = ($low + $high)/2
  let vcneg = -vc
  set vcvalue = "$&vc"
  alter vfp dc = $&vc
  alter vfn dc = $&vcneg
  ac lin 1 10k 10k
  let gquad = abs(real(i(vb)))
  if gquad > $gtarget
    set high = $vcvalue
  else
    set low = $vcvalue
  end
  destroy all
end
let vc10k = $vcvalue
print vc10k

* gate share of the moving terminal, and the high-pass corner
ac dec 20 10 100k
meas ac ratio_n find vm(gn) at=10k
meas ac ratio_p find vm(gp) at=10k
meas ac phase_n find vp(gn) at=10k
meas ac phase_p find vp(gp) at=10k
let lead_n_deg = phase_n*180/pi
let lead_p_deg = phase_p*180/pi
print lead_n_deg lead_p_deg
let relative_n = vdb(gn) - db(ratio_n)
let relative_p = vdb(gp) - db(ratio_p)
meas ac corner_n_hz when relative_n=-3
meas ac corner_p_hz when relative_p=-3
destroy all

* 100 mV peak tone, two periods after the gates settle
alter @va[sin] = [ 0 0.1 10k ]
tran 100n 1.2m 1m 100n
linearize
let phase = 2*pi*10k*time
let quad = i(vb)
let total = i(vb)+i(vf)
let q1 = sqrt(mean(quad*sin(phase))^2+mean(quad*cos(phase))^2)
let q2 = sqrt(mean(quad*sin(2*phase))^2+mean(quad*cos(2*phase))^2)
let q3 = sqrt(mean(quad*sin(3*phase))^2+mean(quad*cos(3*phase))^2)
let t1 = sqrt(mean(total*sin(phase))^2+mean(total*cos(phase))^2)
let t2 = sqrt(mean(total*sin(2*phase))^2+mean(total*cos(2*phase))^2)
let t3 = sqrt(mean(total*sin(3*phase))^2+mean(total*cos(3*phase))^2)
let hd2_db = 20*log10(q2/q1)
let hd3_db = 20*log10(q3/q1)
let hd2_total_db = 20*log10(t2/t1)
let hd3_total_db = 20*log10(t3/t1)
print hd2_db hd3_db hd2_total_db hd3_total_db
.endc
.end
