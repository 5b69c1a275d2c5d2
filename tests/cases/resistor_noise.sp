thermal noise of two 10 kohm resistors at 27 C
* Running "ngspice -b resistor_noise.sp" in this folder writes resistor_noise.raw (binary) and
* resistor_noise_ascii.raw (ASCII), each with the noise spectral density plot followed by the
* integrated noise plot.
* v(out) sees r1 parallel to r2, so its density is sqrt(4 k T 5 kohm) and each resistor
* contributes half of the noise power.

v1 in 0 dc 0 ac 1
r1 in out 10k
r2 out 0 10k
.temp 27

.control
set num_threads=1
noise v(out) v1 dec 10 1k 100k 1
set filetype=binary
write resistor_noise.raw noise1.all noise2.all
set filetype=ascii
write resistor_noise_ascii.raw noise1.all noise2.all
.endc
.end
