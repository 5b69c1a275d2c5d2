ac: untrimmed response at the nominal controls
.include fixture.sp

.control
set num_threads=1
op
let offset = (v(out) - v(vcm))*1000
echo "vos_mv = $&offset"
ac dec 200 1k 1meg
write ac.raw v(out)
.endc
.end
