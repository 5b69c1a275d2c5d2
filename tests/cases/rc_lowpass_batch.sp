rc low-pass with a 15.9155 kHz pole, every analysis into one rawfile
* Running "ngspice -b -r rc_lowpass_batch.raw rc_lowpass_batch.sp" in this folder writes
* rc_lowpass_batch.raw (binary) with the AC, transient, noise spectral density and integrated
* noise plots, in the order ngspice runs them.

v1 in 0 dc 1 ac 1 sin(0 1 1k)
r1 in out 1k
c1 out 0 10n
.temp 27
.ac dec 10 100 1meg
.noise v(out) v1 dec 5 1k 10k
.tran 10u 2m

.control
set num_threads=1
run
.endc
.end
