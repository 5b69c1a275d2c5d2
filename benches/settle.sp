settle: f0 settling after power-up and after full-range VC steps
.include fixture.sp

.control
set num_threads=1
shell rm -f settle.txt
let half = vddc/2
let halfneg = -half
set half = "$&half"
set halfneg = "$&halfneg"

* f0 at zero phase at each end of the range
alter vfp dc = $half
alter vfn dc = $halfneg
ac dec 200 1k 1meg
write settle_high_ac.raw v(out)
meas ac fcross when vp(out)=0
set fhigh = "$&fcross"
destroy all

alter vfp dc = 0.7
alter vfn dc = -0.7
ac dec 200 1k 1meg
write settle_low_ac.raw v(out)
meas ac fcross when vp(out)=0
set flow = "$&fcross"
destroy all

* power-up at VC = 0.7 V, a step to VDD/2 at 6 ms and back at 12 ms
* The DAC pins ramp with VDD and step with 10 us edges.
.include powerup.sp
alter @vfp[pwl] = [ 0 0 10u 0.7 6m 0.7 6.01m $half 12m $half 12.01m 0.7 ]
alter @vfn[pwl] = [ 0 0 10u -0.7 6m -0.7 6.01m $halfneg 12m $halfneg 12.01m -0.7 ]
echo "0 0.7 $flow" >> settle.txt
echo "0.006 $half $fhigh" >> settle.txt
echo "0.012 0.7 $flow" >> settle.txt

* 50 mV tones at both ends' f0, each demodulated on its own
* At each setting the other tone lies far outside the band.
alter @vin[sin] = [ 0 0.05 $flow ]
alter @vsecond[sin] = [ 0 0.05 $fhigh ]
let step = 1/($fhigh*50)
tran $&step 18m 0 $&step
write settle.raw v(out)
.endc
.end
