thd_sweep: distortion at 100 mV peak at seven f0 settings from 10 to 40 kHz
.include fixture.sp

.control
set num_threads=1
shell rm -f thd_sweep.txt

foreach target 10000 15000 20000 25000 30000 35000 40000
  * f0 trimmed, the bandwidth trimmed to 4 kHz, then f0 again
  set f0target = $target
  set bwtarget = 4000
  .include trim.sp
  unset bwtarget
  .include trim.sp
  unset f0target
  ac dec 200 1k 1meg
  write thd_sweep_{$target}_ac.raw v(out)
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
  echo "$target $frequency $vcvalue" >> thd_sweep.txt
  destroy all

  * 100 mV peak tone, settled, then ten periods
  alter @vin[sin] = [ 0 0.1 $frequency ]
  tran $step $settle 0 $step
  write thd_sweep_{$target}.raw v(out)
  destroy all
  alter @vin[sin] = [ 0 0 $frequency ]
end
.endc
.end
