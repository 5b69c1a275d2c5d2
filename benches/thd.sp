thd: distortion at 100 mV peak at f0 = 10, 20 and 40 kHz
.include ../cells/bias.spice
.include ../cells/quad.spice
.include ../cells/quad_narrow.spice
.include ../cells/gatedrive.spice
.include ../cells/cfoa.spice
.include ../cells/vcmgen.spice
.include ../cells/bpf_core.spice
.include ../cells/bpf.spice
.csparam vddc={vdd}

* nominal controls, about 20 kHz and 4 kHz at tt
.param vcnom=1.10 vc0nom=1.03

* supply, and the 5 uA bias from its own bench rail
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
ibias bench ibias 5u
rbias bench ibias 100meg

* front end, 1 kohm
vin src vcm dc 0 ac 1 sin(0 0 20k)
rin src in 1k

* control DACs about VCM, 10 kohm each
vfp dacfp vcm dc {vcnom}
rfp dacfp vfp 10k
vfn dacfn vcm dc {-vcnom}
rfn dacfn vfn 10k
vbp dacbp vcm dc {vc0nom}
rbp dacbp vbp 10k
vbn dacbn vcm dc {-vc0nom}
rbn dacbn vbn 10k

* next stage
cload out 0 10p
rload out vcm 1meg

xdut in out vcm vfp vfn vbp vbn ibias vdd 0 bpf

.control
set num_threads=1
shell rm -f thd.txt
let half = vddc/2

* bandwidth trimmed to 4 kHz at 20 kHz, then held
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
    if fcross > 20000
      set high = $vcvalue
    else
      set low = $vcvalue
    end
    destroy all
  end

  set low = 0.7
  set high = "$&half"
  repeat 16
    let vc0 = ($low + $high)/2
    let vc0neg = -vc0
    set vc0value = "$&vc0"
    alter vbp dc = $&vc0
    alter vbn dc = $&vc0neg
    ac dec 100 2k 200k
    let relative = vdb(out) - vecmax(vdb(out))
    meas ac flower when relative=-3 rise=1
    meas ac fupper when relative=-3 fall=1
    if fupper - flower > 4000
      set high = $vc0value
    else
      set low = $vc0value
    end
    destroy all
  end

foreach target 10000 20000 40000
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
    if fcross > $target
      set high = $vcvalue
    else
      set low = $vcvalue
    end
    destroy all
  end

  alter vfp dc = $vcvalue
  let vcneg = -$vcvalue
  alter vfn dc = $&vcneg
  ac dec 40 2k 200k
  meas ac fcross when vp(out)=0
  let period = 1/fcross
  let settle = 1m + 10/fcross
  let step = period/400
  set frequency = "$&fcross"
  set step = "$&step"
  set settle = "$&settle"
  echo "$target $frequency $vcvalue" >> thd.txt
  destroy all

  * 100 mV peak tone at the measured f0, settled, then ten periods
  alter @vin[sin] = [ 0 0.1 $frequency ]
  tran $step $settle 0 $step
  write thd_{$target}.raw v(out)
  destroy all
  alter @vin[sin] = [ 0 0 $frequency ]
end
.endc
.end
