1 kHz sine of 0.5 V with a 5 mV second harmonic, THD = -40 dB
* Running "ngspice -b two_tone_tran.sp" in this folder writes two_tone_tran.raw (binary) and
* two_tone_tran_ascii.raw (ASCII), each with one transient plot of v(out).
* The harmonic starts at 30 degrees so that it is not aligned with the fundamental.

v1 mid 0 dc 0 sin(0 0.5 1k)
v2 out mid dc 0 sin(0 5m 2k 0 0 30)
r1 out 0 1k

.control
set num_threads=1
save v(out)
tran 10u 11m
set filetype=binary
write two_tone_tran.raw tran1.all
set filetype=ascii
write two_tone_tran_ascii.raw tran1.all
.endc
.end
