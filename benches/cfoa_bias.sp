cfoa bias bench: the level shifts' currents against the x stage's
.include ../cells/cfoa.spice
.include ../cells/bias.spice

* supply and the 5 uA bias
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 5u
rbias bench ibias 100meg
xbias ibias nb pb vdd 0 bias

* ports at mid-rail, X into 80 kOhm, W into 1 MOhm
vy y 0 {vdd/2}
vz z y dc 0
rx x y 80k
rw w y 1meg
xdut y x z w nb pb vdd 0 cfoa

.control
set num_threads=1
op
let x_stage_ua = 1e6*abs(@m.xdut.xmxn.msky130_fd_pr__nfet_g5v0d10v5[id])
let source_copy_ua = 1e6*abs(@m.xdut.xmra.msky130_fd_pr__pfet_g5v0d10v5[id])
let y_up_ua = 1e6*abs(@m.xdut.xmsa.msky130_fd_pr__pfet_g5v0d10v5[id])
let y_down_ua = 1e6*abs(@m.xdut.xmsb.msky130_fd_pr__nfet_g5v0d10v5[id])
let z_up_ua = 1e6*abs(@m.xdut.xmsaw.msky130_fd_pr__pfet_g5v0d10v5[id])
let z_down_ua = 1e6*abs(@m.xdut.xmsbw.msky130_fd_pr__nfet_g5v0d10v5[id])
echo "x_stage_ua = $&x_stage_ua"
echo "source_copy_ua = $&source_copy_ua"
echo "y_up_ua = $&y_up_ua"
echo "y_down_ua = $&y_down_ua"
echo "z_up_ua = $&z_up_ua"
echo "z_down_ua = $&z_down_ua"
.endc
.end
