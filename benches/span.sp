span: gain at f0 at both ends of the span, VC0 held at the bandwidth settings of 20 kHz
.include fixture.sp

.control
set num_threads=1
shell rm -f span.txt

* Twelve steps, f0 from the sign of OUT's phase at the target and the bandwidth on a sweep about
* 20 kHz, keep the bench to minutes on the extraction. The post checks every setting on a full sweep.
set trimsteps = 12
set bwfrom = 12k
set bwto = 34k

* f0 trimmed to 20 kHz at the nominal VC0
set f0point = 20000
.include trim.sp
unset f0point
set vcmid = "$vcvalue"

* VC0 searched for each bandwidth at 20 kHz, then held while VC takes f0 to 10 kHz and 40 kHz
foreach target 2000 4000 8000
  let vc = $vcmid
  let vcneg = -vc
  alter vfp dc = $&vc
  alter vfn dc = $&vcneg
  set bwtarget = $target
  .include trim.sp
  unset bwtarget
  echo "vc0_$target $vc0value" >> span.txt
  ac dec 200 2k 200k
  write span_{$target}.raw v(out) v(vcm)
  destroy all

  foreach end 10000 40000
    set f0point = $end
    .include trim.sp
    unset f0point
    echo "vc_{$target}_$end $vcvalue" >> span.txt
    ac dec 200 2k 200k
    write span_{$target}_{$end}.raw v(out) v(vcm)
    destroy all
  end
end
.endc
.end
