bw_sweep: bandwidth against VC0 at f0 = 20 kHz
.include fixture.sp

.control
set num_threads=1
shell rm -f bw_sweep.txt
let half = vddc/2

* f0 trimmed to 20 kHz at the nominal VC0
set f0target = 20000
.include trim.sp
unset f0target
echo "trim $vcvalue" >> bw_sweep.txt
ac dec 200 1k 1meg
write bw_sweep_trim.raw v(out)
destroy all

* twelve equal VC0 steps over the control range, f0 left where VC0 moves it
let steps = 11
let index = 0
while index <= steps
  let vc0 = 0.7 + (half - 0.7)*index/steps
  let vc0neg = -vc0
  alter vbp dc = $&vc0
  alter vbn dc = $&vc0neg
  ac dec 200 1k 1meg
  write bw_sweep_{$&index}.raw v(out)
  echo "$&index $&vc0" >> bw_sweep.txt
  setplot const
  destroy all
  let index = index + 1
end
.endc
.end
