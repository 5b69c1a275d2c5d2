* a bench around the extracted block
.include placing_extracted.spice
.subckt fixture IN OUT VDD
XCORE IN OUT bias VDD 0 block
RBIAS VDD bias 1meg
.ends fixture
vdd vdd 0 3.3
rin src in 1k
xdut in out vdd fixture
.control
run
repeat 3
let x = 1
end
.endc
.end
