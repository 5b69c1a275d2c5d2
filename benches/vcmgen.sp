vcmgen operating point, output resistance, noise and step
.options klu=0

.include ../cells/bias.spice
.include ../cells/vcmgen.spice

* supplies, bias kept on its own source
VDD vdd 0 {vdd}
VDDB vddb 0 {vdd}
IBIAS 0 ibias 5u
RBIAS ibias 0 100meg
XBIAS ibias nb pb vddb 0 bias

* follower with its loads
XDUT vcm vref nb pb vdd 0 vcmgen
RLOAD vcm mid 1meg
VMID mid 0 {vdd/2}
CLOAD vcm 0 10p
ITEST 0 vcm dc 0 ac 1 pulse(0 2u 20u 10n 10n 1 2)

.control
set num_threads=1
op
let vcm_v = v(vcm)
let vref_v = v(vref)
let vcm_offset_mv = 1000*(v(vcm)-v(vref))
let supply_ua = -1e6*i(vdd)
print vcm_v vref_v vcm_offset_mv supply_ua

ac dec 20 1k 100meg
meas ac rout_ohm find vm(vcm) at=20k
meas ac zout_low find vm(vcm) at=1k
meas ac zout_peak max vm(vcm)
let peaking_db = 20*log10(zout_peak/zout_low)
print peaking_db

noise v(vref) ITEST lin 3 19k 21k
setplot noise1
let vref_noise_nv = 1e9*onoise_spectrum[1]
print vref_noise_nv
noise v(vcm) ITEST lin 3 19k 21k
setplot noise3
let vcm_noise_nv = 1e9*onoise_spectrum[1]
print vcm_noise_nv

* VCM noise over the 1 to 100 kHz band
noise v(vcm) ITEST dec 20 1k 100k
setplot noise6
let vcm_noise_uv = 1e6*onoise_total
print vcm_noise_uv

* a 2 uA step into VCM, overshoot against VCM 39 us after the step, before it has settled
tran 5n 60u 15u 5n
meas tran vcm_before find v(vcm) at=19.9u
meas tran vcm_after find v(vcm) at=59u
meas tran vcm_extreme max v(vcm) from=20u to=59u
let step_overshoot_pct = 100*(vcm_extreme-vcm_after)/(vcm_after-vcm_before)
print step_overshoot_pct
.endc

.end
