* channel cells
.include ../cells/bias.spice
.include ../cells/quad.spice
.include ../cells/quad_narrow.spice
.include ../cells/gatedrive.spice
.include ../cells/lead.spice
.include ../cells/cfoa.spice
.include ../cells/vcmgen.spice
.include ../cells/leadbias.spice
.include ../cells/bpf_core.spice
.include ../cells/bpf.spice
.csparam vddc={vdd}

* nominal controls, about 14 kHz and 4 kHz at tt
.param vcnom=1.10 vc0nom=1.03

* supply, and the 5 uA bias from its own bench rail
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 5u
rbias bench ibias 100meg

* front end, 1 kohm
* The second source in series stays at zero unless a deck needs a second tone.
vin src second dc 0 ac 1
vsecond second vcm dc 0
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
