func: power-up, then a tone at f0 and one at f0/10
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
vdd vdd 0 dc {vdd} pwl(0 0 10u {vdd})
vbench bench 0 dc {vdd} pwl(0 0 10u {vdd})
ibias bench ibias 5u
rbias bench ibias 100meg

* front end, 1 kohm, a tone at f0 and one at f0/10
vin src tone dc 0 ac 1 sin(0 0 20k)
vlow tone vcm dc 0 sin(0 0 2k)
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
shell rm -f func.txt

* f0 at the nominal controls
ac dec 40 2k 200k
meas ac fcross when vp(out)=0
let low = fcross/10
let stop = 1.3m + 20/fcross
let step = 1/(fcross*200)
set frequency = "$&fcross"
set lowfrequency = "$&low"
set stop = "$&stop"
set step = "$&step"
echo "$frequency" >> func.txt
destroy all

* 50 mV tones through power-up, twenty f0 periods recorded at the end
alter @vin[sin] = [ 0 0.05 $frequency ]
alter @vlow[sin] = [ 0 0.05 $lowfrequency ]
tran $step $stop 0 $step
write func.raw v(out)
.endc
.end
