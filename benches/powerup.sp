* supply, bias rail and DAC pins ramp together from zero over 10 us to their DC values
let supply = vddc
let fp = @vfp[dc]
let fn = @vfn[dc]
let bp = @vbp[dc]
let bn = @vbn[dc]
alter @vdd[pwl] = [ 0 0 10u $&supply ]
alter @vbench[pwl] = [ 0 0 10u $&supply ]
alter @vfp[pwl] = [ 0 0 10u $&fp ]
alter @vfn[pwl] = [ 0 0 10u $&fn ]
alter @vbp[pwl] = [ 0 0 10u $&bp ]
alter @vbn[pwl] = [ 0 0 10u $&bn ]
