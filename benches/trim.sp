* trim searches, each a bisection over 0.7 V to VDD/2
* A failed meas keeps its old value, so a search can end at a wrong setting. Every post that
* follows a search checks the result on an AC response at the setting it ended on.
let half = vddc/2

* 16 steps and a bandwidth sweep from 2 kHz to 200 kHz unless the deck sets trimsteps, bwfrom, bwto
set searchsteps = 16
if $?trimsteps
  set searchsteps = "$trimsteps"
end
set sweepfrom = 2k
if $?bwfrom
  set sweepfrom = "$bwfrom"
end
set sweepto = 200k
if $?bwto
  set sweepto = "$bwto"
end

* VC for f0 = f0target at the present VC0, f0 taken at zero phase
if $?f0target
  set low = 0.7
  set high = "$&half"
  repeat $searchsteps
    let vc = ($low + $high)/2
    let vcneg = -vc
    set vcvalue = "$&vc"
    alter vfp dc = $&vc
    alter vfn dc = $&vcneg
    ac dec 40 2k 200k
    meas ac fcross when vp(out)=0
    if fcross > $f0target
      set high = $vcvalue
    else
      set low = $vcvalue
    end
    destroy all
  end
end

* VC for f0 = f0point at the present VC0, from the sign of OUT's phase at f0point alone
if $?f0point
  set low = 0.7
  set high = "$&half"
  repeat $searchsteps
    let vc = ($low + $high)/2
    let vcneg = -vc
    set vcvalue = "$&vc"
    alter vfp dc = $&vc
    alter vfn dc = $&vcneg
    ac lin 1 $f0point $f0point
    let phase = vp(out)
    if phase > 0
      set high = $vcvalue
    else
      set low = $vcvalue
    end
    destroy all
  end
end

* VC0 for a bandwidth of bwtarget at the present VC
if $?bwtarget
  set low = 0.7
  set high = "$&half"
  repeat $searchsteps
    let vc0 = ($low + $high)/2
    let vc0neg = -vc0
    set vc0value = "$&vc0"
    alter vbp dc = $&vc0
    alter vbn dc = $&vc0neg
    ac dec 400 $sweepfrom $sweepto
    let relative = vdb(out) - vecmax(vdb(out))
    meas ac flower when relative=-3 rise=1
    meas ac fupper when relative=-3 fall=1
    if fupper - flower > $bwtarget
      set high = $vc0value
    else
      set low = $vc0value
    end
    destroy all
  end
end
