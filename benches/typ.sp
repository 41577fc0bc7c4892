* wavbolt typical function: preamble then 1100 at 3.6 Gb/s, code 8
.include fixture.inc
.include stimulus/typ.inc
.param vdd=1.2
.param trim_code=8
ven en_source 0 {vdd}

.control
set num_threads=1
save v(inp) v(inn) v(sw) v(out) i(vvdd) i(vvddpa)
tran 1p 31.7n
let vin = v(inp) - v(inn)
let ivdd = -i(vvdd)
let ivddpa = -i(vvddpa)
let vsw = v(sw)
let vout = v(out)
set wr_vecnames
set wr_singlescale
wrdata typ.dat vin vsw vout ivdd ivddpa
.endc
.end
