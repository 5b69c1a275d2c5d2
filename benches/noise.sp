noise: output noise at f0 = 20 kHz and 4 kHz bandwidth
.include fixture.sp

.options klu=0

.control
set num_threads=1

* trim f0 to 20 kHz, the bandwidth to 4 kHz, then f0 again
set f0target = 20000
set bwtarget = 4000
.include trim.sp
unset bwtarget
.include trim.sp
unset f0target

echo "trimmed vc = $vcvalue, vc0 = $vc0value"
ac dec 200 1k 1meg
write noise_ac.raw v(out)
destroy all

* densities of every device, 1 to 100 kHz
noise v(out) vin dec 50 1k 100k 1
setplot noise1
write noise.raw all
.endc
.end
