thd_sweep: distortion at 100 mV peak at seven f0 settings from 10 to 40 kHz
.include fixture.sp

.control
set num_threads=1
set bench = thd_sweep
shell rm -f {$bench}.txt

foreach target 10000 15000 20000 25000 30000 35000 40000
  .include tone.sp
end
.endc
.end
