idd: idle supply current and each block's share
.include fixture.sp
.options savecurrents

.control
set num_threads=1
shell rm -f idd.txt

* power-up, then two windows after VCM has settled
.include powerup.sp
tran 2u 3m 0 2u
meas tran supply_early avg i(vdd) from=2m to=2.5m
meas tran supply_late avg i(vdd) from=2.5m to=3m
let idd = -supply_late*1e6
let idd_early = -supply_early*1e6
echo "idd_early_ua $&idd_early" >> idd.txt
echo "idd_ua $&idd" >> idd.txt
echo "idd_ua = $&idd"
write idd.raw
.endc
.end
