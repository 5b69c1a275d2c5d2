phasefront block bench
.include ../cells/bias.spice
.include ../cells/cmp.spice
.include ../cells/phasefront.spice

* run settings, changed between runs with alterparam
.param ain=50m aout=50m fin=10k lead=0 swapv=0 sigma=0

* supplies, the cell's VDD alone on vcell
vcell vddcell 0 {vdd}
vlogic vddd 0 {vddd}
vbias bench 0 {vdd}
ibias bench ibias 5u
rbias bench ibias 100meg
xbias ibias nb pb bench 0 bias

* VCM from the channel's mid-rail buffer, about 2 kOhm at its worst
vmid mid 0 {vdd/2}
rmid mid vcm 2k

* IN from the front end's 1 kOhm, with seeded broadband noise held for 1 us
vnoise noisy mid dc 0 trrandom(2 1u 0 {sigma} 0)
vin insrc noisy dc 0 sin(0 {ain} {fin} 0 0 0)
rin insrc in 1k

* OUT from the CFOA's W port, about 300 Ohm, 25 mV above VCM, with the channel's load
voffset offset mid dc 25m
vout outsrc offset dc 0 sin(0 {aout} {fin} 0 0 {lead})
rout outsrc out 300
cload out 0 10p
rload out vcm 1meg

vswap swap 0 {swapv*vddd}

xdut in out vcm swap ci co nb pb vddcell vddd 0 phasefront

.control
set num_threads=1
save v(in) v(out) v(ci) v(co) i(vcell)

* same 50 mV tone into both paths, 10 kHz, eight periods
tran 20n 800u 0 20n
write phasefront_same_10k.raw v(in) v(out) v(ci) v(co) i(vcell)
destroy all

* same tone at 40 kHz, sixteen periods
alterparam fin=40k
reset
tran 10n 400u 0 10n
write phasefront_same_40k.raw v(in) v(out) v(ci) v(co)
destroy all

* OUT small and 45 degrees ahead against a 50 mV IN
alterparam lead=45
* These runs only count edges, so they take coarser steps than the delay runs.
foreach amplitude 0.3m 0.5m 0.7m 1m
  alterparam aout=$amplitude
  alterparam fin=10k
  reset
  tran 100n 800u 0 100n
  write phasefront_small_10k_{$amplitude}.raw v(in) v(out) v(ci) v(co)
  destroy all
  alterparam fin=40k
  reset
  tran 40n 400u 0 40n
  write phasefront_small_40k_{$amplitude}.raw v(in) v(out) v(ci) v(co)
  destroy all
end

* exchanged: OUT's 1 mV tone, opposite to IN, to path 1 and CI
alterparam aout=1m
alterparam lead=180
alterparam fin=10k
alterparam swapv=1
reset
tran 20n 800u 0 20n
write phasefront_swapped_10k.raw v(in) v(out) v(ci) v(co)
destroy all

* 50 mV at IN with 5 mV rms of noise, twenty periods
alterparam swapv=0
alterparam aout=50m
alterparam lead=0
alterparam sigma=5m
reset
tran 100n 2m 0 100n
write phasefront_noise_10k.raw v(in) v(out) v(ci) v(co)
destroy all
.endc
.end
