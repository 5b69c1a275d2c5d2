thd: distortion at 100 mV peak at f0 = 10, 20 and 40 kHz
.include fixture.sp

.control
set num_threads=1
set bench = thd
shell rm -f {$bench}.txt

foreach target 10000 20000 40000
  .include tone.sp
end
.endc
.end
