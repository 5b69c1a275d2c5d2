stab: ring-down and high-frequency peaking at the narrowest, highest setting
.include fixture.sp

.control
set num_threads=1

* VC = VDD/2 and VC0 = 0.7 V
let half = vddc/2
let halfneg = -half
alter vfp dc = $&half
alter vfn dc = $&halfneg
alter vbp dc = 0.7
alter vbn dc = -0.7

* gain from 1 to 100 MHz
ac dec 50 1meg 100meg
write stab_ac.raw v(out)
destroy all

* ring-down after a 0.3 V, 5 us kick at 100 us
alter @vin[pulse] = [ 0 0.3 100u 100n 100n 5u 10 ]
tran 0.2u 2.2m 0 0.2u
write stab_tran.raw v(out)
.endc
.end
