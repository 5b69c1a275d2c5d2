span: gain at f0 at both ends of the span, VC0 held at the bandwidth settings of 20 kHz
.include fixture.sp

.control
set num_threads=1
shell rm -f span.txt
let half = vddc/2
set halfvalue = "$&half"

* These searches bisect on one AC point for f0 (the sign of OUT's phase at the target) and on a
* sweep about 20 kHz for the bandwidth, which keeps the bench to minutes on the extraction. The
* post checks every setting on a full sweep.

* f0 trimmed to 20 kHz at the nominal VC0
set low = 0.7
set high = "$halfvalue"
repeat 12
  let vc = ($low + $high)/2
  let vcneg = -vc
  set vcvalue = "$&vc"
  alter vfp dc = $&vc
  alter vfn dc = $&vcneg
  ac lin 1 20k 20k
  let phase = vp(out)
  if phase > 0
    set high = "$vcvalue"
  else
    set low = "$vcvalue"
  end
  destroy all
end
set vcmid = "$vcvalue"

* VC0 searched for each bandwidth at 20 kHz, then held while VC takes f0 to 10 kHz and 40 kHz
foreach target 2000 4000 8000
  let vc = $vcmid
  let vcneg = -vc
  alter vfp dc = $&vc
  alter vfn dc = $&vcneg
  set low = 0.7
  set high = "$halfvalue"
  repeat 12
    let vc0 = ($low + $high)/2
    let vc0neg = -vc0
    set vc0value = "$&vc0"
    alter vbp dc = $&vc0
    alter vbn dc = $&vc0neg
    ac dec 400 12k 34k
    let relative = vdb(out) - vecmax(vdb(out))
    meas ac flower when relative=-3 rise=1
    meas ac fupper when relative=-3 fall=1
    if fupper - flower > $target
      set high = "$vc0value"
    else
      set low = "$vc0value"
    end
    destroy all
  end
  echo "vc0_$target $vc0value" >> span.txt
  ac dec 200 2k 200k
  write span_{$target}.raw v(out) v(vcm)
  destroy all

  foreach end 10000 40000
    set low = 0.7
    set high = "$halfvalue"
    repeat 12
      let vc = ($low + $high)/2
      let vcneg = -vc
      set vcvalue = "$&vc"
      alter vfp dc = $&vc
      alter vfn dc = $&vcneg
      ac lin 1 $end $end
      let phase = vp(out)
      if phase > 0
        set high = "$vcvalue"
      else
        set low = "$vcvalue"
      end
      destroy all
    end
    echo "vc_{$target}_$end $vcvalue" >> span.txt
    ac dec 200 2k 200k
    write span_{$target}_{$end}.raw v(out) v(vcm)
    destroy all
  end
end
.endc
.end
