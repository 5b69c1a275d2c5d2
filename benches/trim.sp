* trim searches, each a bisection over 0.7 V to VDD/2
* A failed meas keeps its old value, so a search can end at a wrong setting. Every post that
* follows a search checks the result on an AC response at the setting it ended on.
let half = vddc/2

* VC for f0 = f0target at the present VC0, f0 taken at zero phase
if $?f0target
  set low = 0.7
  set high = "$&half"
  repeat 16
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

* VC0 for a bandwidth of bwtarget at the present VC
if $?bwtarget
  set low = 0.7
  set high = "$&half"
  repeat 16
    let vc0 = ($low + $high)/2
    let vc0neg = -vc0
    set vc0value = "$&vc0"
    alter vbp dc = $&vc0
    alter vbn dc = $&vc0neg
    ac dec 400 2k 200k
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
