func: power-up, then a tone at f0 and one at f0/10
.include fixture.sp

.control
set num_threads=1
shell rm -f func.txt

* f0 at the nominal controls
ac dec 40 2k 200k
meas ac fcross when vp(out)=0
let low = fcross/10
let stop = 1.3m + 20/fcross
let step = 1/(fcross*200)
set frequency = "$&fcross"
set lowfrequency = "$&low"
set stop = "$&stop"
set step = "$&step"
echo "$frequency" >> func.txt
destroy all

* 50 mV tones at f0 and f0/10 through power-up, twenty f0 periods recorded at the end
alter @vin[sin] = [ 0 0.05 $frequency ]
alter @vsecond[sin] = [ 0 0.05 $lowfrequency ]
.include powerup.sp
tran $step $stop 0 $step
write func.raw v(out)
.endc
.end
