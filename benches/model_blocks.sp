* model blocks at the corner: quad tables, floors, integrating branches and mid-rail
* The model bench includes this deck after the corner's header, the cells, parts.sp (the floors, MIM
* arrays and lead cell it copies from the extracted core) and the .csparam x_offset of the drawn CFOA1.
.csparam vddc={vdd}

* supplies and mid-rail
vdd vdd 0 {vdd}
vbench bench 0 {vdd}
vcm vcm 0 {vdd/2}

* R2's copy, A moving and its current sensed there, the gate drive on a source of its own
* R2's gates follow OUT, not X2, so the gate drive's coupling current does not reach the X port.
vfp dacfp vcm dc 1.0
rfp dacfp vfp 10k
vfn dacfn vcm dc -1.0
rfn dacfn vfn 10k
vqa qa vcm dc 0 ac 1 sin(0 0.1 20k)
vqs qs vcm dc 0 ac 1 sin(0 0.1 20k)
vqb qb vcm 0
xquad qa qb qgn qgp vcm vdd 0 quad
xdrive qs vfp vfn qgn qgp 0 gatedrive

* R1's copy, its channel at X1's level, which the control sets from the mid-rail's offset
vlevel level 0 dc {vdd/2}
vra ra level dc 0 ac 1
vrb rb level 0
xquadone ra rb rgn rgp vcm vdd 0 quad
xdriveone ra vfp vfn rgn rgp 0 gatedrive

* bandwidth quad, plain gates on its control pins
vbp dacbp vcm dc 1.0
rbp dacbp vbp 10k
vbn dacbn vcm dc -1.0
rbn dacbn vbn 10k
vna na vcm dc 0 ac 1
vnb nb vcm 0
xnarrow na nb vbp vbn vcm vdd 0 quad_narrow

* passive parts copied from the extracted core, each across a source at mid-rail
vfloor1 floor1 vcm dc 0 ac 1
vfloor2 floor2 vcm dc 0 ac 1
vfloor0 floor0 vcm dc 0 ac 1

* mid-rail follower with its own bias, a test current into VCM
vvcm vddv 0 {vdd}
ibv bench ibv 5u
rbv bench ibv 100meg
xbv ibv nbv pbv vddv 0 bias
xvcmgen vcmo vrefo nbv pbv vddv 0 vcmgen
rvcmload vcmo vcm 1meg
ivcmo 0 vcmo dc 0 ac 1

* integrating branches from Z to ground, each MIM array over its drawn lead, the replica on the
* follower's PB and the steal line, both on a supply of their own
vbranch1 branch1 0 dc {vdd/2} ac 1
vbranch2 branch2 0 dc {vdd/2} ac 1
vleadsupply vddl 0 {vdd}
xleadbias nbv lgv vddl 0 leadbias
xlead plate1 plate2 lgv pbv vddl 0 lead_drawn

.control
set num_threads=1
shell rm -f blocks.txt

* quiescent supply of the mid-rail follower
* X1 sits at VREF plus CFOA1's offset, while the gate lines follow VCM, VREF plus the follower's
* offset, so R1's copy takes its channel at VREF plus x_offset less that follower offset.
op
let vcmgen_a = -i(vvcm)
echo "supply vcmgen $&vcmgen_a" >> blocks.txt
let lead_a = -i(vleadsupply)
echo "supply lead $&lead_a" >> blocks.txt
let level = vddc/2 - (v(vcmo) - v(vrefo)) + x_offset
echo "level x1 $&level" >> blocks.txt
alter vlevel dc = $&level
destroy all

* ports and passive parts against frequency
ac dec 20 1k 1meg
write blocks_ac.raw
destroy all

* quad conductances at 20 kHz, all quads on the same control points, and R2's compression
let index = 0
while index < 27
  let vc = 0.5 + 0.05*index
  let vcneg = -vc
  alter vfp dc = $&vc
  alter vfn dc = $&vcneg
  alter vbp dc = $&vc
  alter vbn dc = $&vcneg
  ac lin 1 20k 20k
  let gquad = real(-i(vqa))
  let gquadone = real(i(vrb))
  let bquad = imag(-i(vqa))
  let bquadone = imag(i(vrb))
  echo "susceptance $&index $&vc $&bquadone $&bquad" >> blocks.txt
  let gnarrow = real(i(vnb))
  echo "quadone $&index $&vc $&gquadone" >> blocks.txt
  echo "quad $&index $&vc $&gquad" >> blocks.txt
  echo "narrow $&index $&vc $&gnarrow" >> blocks.txt
  setplot const
  destroy all

  * R2's copy under a 100 mV peak tone, two periods after its gates settle
  tran 100n 1.1m 1m 100n
  linearize
  let phase = 2*pi*20k*time
  let current = -i(vqa)
  let first = 2*mean(current*sin(phase))
  let second = 2*mean(current*cos(2*phase))
  let third = 2*mean(current*sin(3*phase))
  echo "tone $&index $&vc $&first $&second $&third" >> blocks.txt
  setplot const
  destroy all
  let index = index + 1
end
.endc
