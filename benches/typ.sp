* wavbolt typical function: preamble then 1100 at 3.6 Gb/s, code 8
.include fixture.inc
.include stimulus/typ.inc
.param vdd=1.2
.param trim_code=8
ven en_source 0 {vdd}

.control
set num_threads=1
save v(inp) v(inn) v(sw) v(out) i(vvdd) i(vvddpa)
* core nets for the device stress
save v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(xdut.pdrive) v(xdut.ndrive) v(vddpa) v(vsspa) v(vdd)
tran 1p 31.7n
let vin = v(inp) - v(inn)
let ivdd = -i(vvdd)
let ivddpa = -i(vvddpa)
let vout = v(out)
let net_sw = v(sw)
let net_pgate = v(xdut.xcore.pgate)
let net_ngate = v(xdut.xcore.ngate)
let net_pin = v(xdut.pdrive)
let net_nin = v(xdut.ndrive)
let net_vddpa = v(vddpa)
let net_vsspa = v(vsspa)
let net_vdd = v(vdd)
set wr_vecnames
set wr_singlescale
wrdata typ.dat vin vout ivdd ivddpa net_sw net_pgate net_ngate net_pin net_nin net_vddpa net_vsspa net_vdd
.endc
.end
