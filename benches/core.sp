wavbolt core: on-resistance of each switch, gates driven by the final drivers
.param vdd=1.2
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vddpa vddpa 0 {vdd}
vsspa vsspa 0 0

* P switch on: both inputs high, 10 mA drawn from SW
vinp_high inp_high 0 {vdd}
xonp inp_high inp_high swp vddpa vsspa vdd 0 core
iswp swp 0 10m

* N switch on: both inputs low, 10 mA pushed into SW
vinn_low inn_low 0 0
xonn inn_low inn_low swn vddpa vsspa vdd 0 core
iswn 0 swn 10m

.control
set num_threads=1
save v(swp) v(swn)
tran 1p 1n
meas tran vswp find v(swp) at=1n
meas tran vswn find v(swn) at=1n
let ron_p = (vsup - vswp) / 10m
let ron_n = vswn / 10m
echo "ron_ohm = $&ron_p"
echo "ron_ohm = $&ron_n"
.endc
.end
