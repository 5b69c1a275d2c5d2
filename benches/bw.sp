bw: bandwidth range and gain at f0 = 20 kHz
.include fixture.sp

.control
set num_threads=1
shell rm -f bw.txt

* f0 trimmed to 20 kHz at the nominal VC0
set f0target = 20000
.include trim.sp
unset f0target
echo "vc $vcvalue" >> bw.txt
ac dec 200 1k 1meg
write bw_trim.raw v(out)
destroy all

* control ends
alter vbp dc = 0.7
alter vbn dc = -0.7
ac dec 200 1k 1meg
write bw_lo.raw v(out)
destroy all
alter vbp dc = $&half
let halfneg = -half
alter vbn dc = $&halfneg
ac dec 200 1k 1meg
write bw_hi.raw v(out)
destroy all

* VC0 searched for each bandwidth, f0 left where VC0 moves it
foreach target 2000 4000 8000
  set bwtarget = $target
  .include trim.sp
  echo "vc0_$target $vc0value" >> bw.txt
  ac dec 200 1k 1meg
  write bw_{$target}.raw v(out)
  destroy all
end
unset bwtarget
.endc
.end
