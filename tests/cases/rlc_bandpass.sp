series rlc band-pass with f0 = 15.9155 kHz and a 3.1831 kHz bandwidth
* Running "ngspice -b rlc_bandpass.sp" in this folder writes rlc_bandpass.raw (binary) and
* rlc_bandpass_ascii.raw (ASCII), each with an operating-point plot followed by an AC plot.
* f0 = 1/(2 pi sqrt(L1 C1)) and the -3 dB bandwidth is R1/(2 pi L1), so Q = 5.

v1 in 0 dc 0 ac 1
l1 in mid 10m
c1 mid out 10n
r1 out 0 200

.control
set num_threads=1
op
ac dec 20 100 1meg
set filetype=binary
write rlc_bandpass.raw op1.all ac1.all
set filetype=ascii
write rlc_bandpass_ascii.raw op1.all ac1.all
.endc
.end
