* wavbolt enable: PRBS7 throughout, EN up at 5 ns and down at 45 ns, code 8
.include fixture.inc
.include stimulus/enable.inc
.param vdd=1.2
.param trim_code=8
ven en_source 0 pwl(0 0 4.978n 0 5.022n {vdd} 44.978n {vdd} 45.022n 0)

.control
set num_threads=1
save v(inp) v(inn) v(en) v(xdut.d) i(vvddpa) i(vvsspa)
* A 0.5 ps step limit: with 1 ps ngspice stalled at an input edge at 9.94 ns
* (timestep too small on the VSSPA source branch) at ss.
tran 1p 50n 0 0.5p
let vin = v(inp) - v(inn)
let ven = v(en)
let vd = v(xdut.d)
let ivddpa = -i(vvddpa)
let ivsspa = i(vvsspa)
set wr_vecnames
set wr_singlescale
wrdata enable.dat vin ven vd ivddpa ivsspa
.endc
.end
