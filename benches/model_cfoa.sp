* ports of one drawn CFOA, cut from the extracted core as the subcircuit cfoa_drawn
* The model bench includes this deck after the header, the cells, the drawn CFOA and the
* .params rwload and cwload, the W load that the CFOA sees in the channel.
* Each setup has a bias cell of its own, so that one test does not load another's gate lines.

* supplies and mid-rail
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vcm vcm 0 {vdd/2}
vcfoa vcfoa 0 {vdd}
vbias vbias 0 {vdd}
* Each W load is sensed, so that the fit can take the follower's open-circuit voltage.

* X driven by a test current, Z held at mid-rail
ibp bench ibp 5u
rbp bench ibp 100meg
xbp ibp nbp pbp vdd 0 bias
ixp vcm xp dc 0 ac 1
vzp zp vcm 0
hzp izp 0 vzp 1
vswp wp wlp 0
hswp iwp 0 vswp 1
rwp wlp vcm {rwload}
cwp wlp 0 {cwload}
xp vcm xp zp wp nbp pbp vdd 0 cfoa_drawn

* Z driven, X into 160 kOhm, W into its load
ibz bench ibz 5u
rbz bench ibz 100meg
xbz ibz nbz pbz vdd 0 bias
rxz xz vcm 160k noisy=0
vzz zz vcm dc 0 ac 1
hzz izz 0 vzz 1
vswz wz wlz 0
hswz iwz 0 vswz 1
rwz wlz vcm {rwload}
cwz wlz 0 {cwload}
xz vcm xz zz wz nbz pbz vdd 0 cfoa_drawn

* W driven by a test current, Z held
ibw bench ibw 5u
rbw bench ibw 100meg
xbw ibw nbw pbw vdd 0 bias
rxw xw vcm 160k
vzw zw vcm 0
iww vcm ww dc 0 ac 1
xw vcm xw zw ww nbw pbw vdd 0 cfoa_drawn

* Y driven, X into 160 kOhm, Z held
iby bench iby 5u
rby bench iby 100meg
xby iby nby pby vdd 0 bias
vyy yy vcm dc 0 ac 1
hyy iyy 0 vyy 1
rxy xy vcm 160k
vzy zy vcm 0
vswy wy wly 0
hswy iwy 0 vswy 1
rwy wly vcm {rwload}
cwy wly 0 {cwload}
xy yy xy zy wy nby pby vdd 0 cfoa_drawn

* Z noise with X into 50 kOhm and into 500 kOhm, 1 V on the sense node per pA
ibn1 bench ibn1 5u
rbn1 bench ibn1 100meg
xbn1 ibn1 nbn1 pbn1 vdd 0 bias
rxn1 xn1 vcm 50k noisy=0
vzn1 zn1 vcm 0
hzn1 noise1 0 vzn1 1e12
rwn1 wn1 vcm 1meg noisy=0
xn1 vcm xn1 zn1 wn1 nbn1 pbn1 vdd 0 cfoa_drawn
ibn2 bench ibn2 5u
rbn2 bench ibn2 100meg
xbn2 ibn2 nbn2 pbn2 vdd 0 bias
rxn2 xn2 vcm 500k noisy=0
vzn2 zn2 vcm 0
hzn2 noise2 0 vzn2 1e12
rwn2 wn2 vcm 1meg noisy=0
xn2 vcm xn2 zn2 wn2 nbn2 pbn2 vdd 0 cfoa_drawn

* quiescent supply of one CFOA with its bias, and of a bias cell alone
ibq bench ibq 5u
rbq bench ibq 100meg
xbq ibq nbq pbq vcfoa 0 bias
rxq xq vcm 160k
vzq zq vcm 0
xq vcm xq zq wq nbq pbq vcfoa 0 cfoa_drawn
iba bench iba 5u
rba bench iba 100meg
xba iba nba pba vbias 0 bias
.csparam vddc={vdd}

.control
set num_threads=1
shell rm -f cfoa.txt

* quiescent supply and the X offset
op
let cfoa_a = -i(vcfoa)
let bias_a = -i(vbias)
let x_offset = v(xp) - vddc/2
echo "supply cfoa $&cfoa_a" >> cfoa.txt
echo "supply bias $&bias_a" >> cfoa.txt
echo "offset x $&x_offset" >> cfoa.txt
destroy all

* ports against frequency
ac dec 20 1k 1meg
write cfoa_ac.raw
destroy all

* Z noise densities
noise v(noise1) vyy dec 10 1k 100k
setplot previous
write cfoa_noise_50k.raw onoise_spectrum
setplot const
destroy all
noise v(noise2) vyy dec 10 1k 100k
setplot previous
write cfoa_noise_500k.raw onoise_spectrum
.endc
