tune: f0 over the control range
.include fixture.sp

.control
set num_threads=1
shell rm -f tune.txt
let half = vddc/2

* VC of the span ends, 10 kHz and 40 kHz
set f0target = 10000
.include trim.sp
let spanlow = $vcvalue
set f0target = 40000
.include trim.sp
let spanhigh = $vcvalue
unset f0target

* VC = 0.7 V and VDD/2 for the rows, and eight points across the span for the line
let points = 8
let index = 0
while index <= points + 1
  set kind = span
  let vc = spanlow + (spanhigh - spanlow)*(index - 1)/(points - 1)
  if index eq 0
    set kind = end
    let vc = 0.7
  end
  if index eq points + 1
    set kind = end
    let vc = half
  end
  let vcneg = -vc
  alter vfp dc = $&vc
  alter vfn dc = $&vcneg
  ac dec 200 1 10meg
  write tune_{$&index}.raw v(out)
  echo "$&index $&vc $kind" >> tune.txt
  setplot const
  destroy all
  let index = index + 1
end
.endc
.end
