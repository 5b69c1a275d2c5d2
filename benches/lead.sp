lead block bench: the phase-lead resistance, its replica and the steal line
.include ../cells/lead.spice
.include ../cells/bias.spice
.include ../cells/leadbias.spice

* supply and the 5 uA bias
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 5u
rbias bench ibias 100meg
xbias ibias nb pb vdd 0 bias
xleadbias nb lg vdd 0 leadbias

* both leads held near zero, as under C1 and C2
va a 0 dc 0 ac 1
vb b 0 dc 0 ac 1
xdut a b lg pb vdd 0 lead

.control
set num_threads=1
op
let replica_ua = 1e6*abs(@m.xdut.xms.msky130_fd_pr__pfet_g5v0d10v5[id])
let steal_ua = 1e6*abs(@m.xleadbias.xmut.msky130_fd_pr__nfet_g5v0d10v5[id])
let gate_v = v(lg)
echo "replica_ua = $&replica_ua"
echo "steal_ua = $&steal_ua"
echo "gate_v = $&gate_v"

* resistance at 80 kHz, the top of the range
ac lin 1 80k 80k
let lead1_ohm = real(1/(-i(va)))
let lead2_ohm = real(1/(-i(vb)))
echo "lead1_ohm = $&lead1_ohm"
echo "lead2_ohm = $&lead2_ohm"

* large-signal resistance at 5 mV either way, far past the swing across the lead
alter va dc=-5m
op
let lead1_ohm_low = -5m/(-i(va))
echo "lead1_ohm_low = $&lead1_ohm_low"
alter va dc=5m
op
let lead1_ohm_high = 5m/(-i(va))
echo "lead1_ohm_high = $&lead1_ohm_high"
.endc
.end
