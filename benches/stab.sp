stab: ring-down and high-frequency peaking at the narrowest, highest setting
.include ../cells/bias.spice
.include ../cells/quad.spice
.include ../cells/quad_narrow.spice
.include ../cells/gatedrive.spice
.include ../cells/cfoa.spice
.include ../cells/vcmgen.spice
.include ../cells/bpf_core.spice
.include ../cells/bpf.spice
.csparam vddc={vdd}

* nominal controls, about 20 kHz and 4 kHz at tt
.param vcnom=1.10 vc0nom=1.03

* supply, and the 5 uA bias from its own bench rail
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 5u
rbias bench ibias 100meg

* front end, 1 kohm, a 5 us kick
vin src vcm dc 0 ac 1 pulse(0 0.3 100u 100n 100n 5u 10)
rin src in 1k

* control DACs about VCM, 10 kohm each
vfp dacfp vcm dc {vcnom}
rfp dacfp vfp 10k
vfn dacfn vcm dc {-vcnom}
rfn dacfn vfn 10k
vbp dacbp vcm dc {vc0nom}
rbp dacbp vbp 10k
vbn dacbn vcm dc {-vc0nom}
rbn dacbn vbn 10k

* next stage
cload out 0 10p
rload out vcm 1meg

xdut in out vcm vfp vfn vbp vbn ibias vdd 0 bpf

.control
set num_threads=1

* VC = VDD/2 and VC0 = 0.7 V
let half = vddc/2
let halfneg = -half
alter vfp dc = $&half
alter vfn dc = $&halfneg
alter vbp dc = 0.7
alter vbn dc = -0.7

* gain from 1 to 100 MHz
ac dec 50 1meg 100meg
write stab_ac.raw v(out)
destroy all

* ring-down after the kick at 100 us
tran 0.2u 2.2m 0 0.2u
write stab_tran.raw v(out)
.endc
.end
