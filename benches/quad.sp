quad distortion and resistance
.param vc=1.04

.include ../cells/quad.spice

* supply and mid-rail
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* control pair about mid-rail
VGN vgn 0 {vdd/2+vc}
VGP vgp 0 {vdd/2-vc}

* 100 mV tone on A, B held at mid-rail
VA a vcm dc 0 ac 1 sin(0 0.1 20k)
VB b vcm 0
XDUT a b vgn vgp vcm vdd 0 quad

* R1F floor beside the quad, sensed on its own
VF f vcm 0
XFLOOR a f 0 sky130_fd_pr__res_high_po w=0.35 l=800

.control
set num_threads=1
ac lin 1 20k 20k
let r_ohm = real(1/i(vb))
let r_total_ohm = real(1/(i(vb)+i(vf)))
print r_ohm r_total_ohm

* the quad settles at once, so the second period is the record
tran 50n 100u 50u 50n
linearize
let phase = 2*pi*20k*time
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
