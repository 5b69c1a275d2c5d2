* one f0 setting of a distortion bench
* A deck sets bench to its own name, which names the files, and target to the f0 target in Hz
* before it includes this.

* f0 trimmed, the bandwidth trimmed to 4 kHz, then f0 again
set f0target = $target
set bwtarget = 4000
.include trim.sp
unset bwtarget
.include trim.sp
unset f0target
ac dec 200 1k 1meg
write {$bench}_{$target}_ac.raw v(out)
destroy all

* the tone goes to the zero-phase frequency
ac dec 40 2k 200k
meas ac fcross when vp(out)=0
let period = 1/fcross
let settle = 1m + 10/fcross
let step = period/400
set frequency = "$&fcross"
set step = "$&step"
set settle = "$&settle"
echo "$target $frequency $vcvalue $vc0value" >> {$bench}.txt
destroy all

* 100 mV peak tone, settled, then ten periods
alter @vin[sin] = [ 0 0.1 $frequency ]
tran $step $settle 0 $step
write {$bench}_{$target}.raw v(out)
destroy all
alter @vin[sin] = [ 0 0 $frequency ]
