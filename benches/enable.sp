* wavbolt enable: PRBS7 throughout, EN up at 2 ns and down at en_fall, code 8
.include fixture.inc
.include stimulus/enable.inc
.param vdd=1.2
.param trim_code=8
* EN falls at the pin 60 ps after the rising d edge at 25.052 ns at ff, the
* worst phase of the EN-phase sweep (43 ps at ss_cold, where d rises 17 ps
* later). The post script prints the phase at each corner.
.param en_fall=25.105n
ven en_source 0 pwl(0 0 1.978n 0 2.022n {vdd} {en_fall-22p} {vdd} {en_fall+22p} 0)

.control
set num_threads=1
save v(inp) v(inn) v(en) v(xdut.d) i(vvddpa) i(vvsspa)
* core nets for the device stress and the switch gates
save v(sw) v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(xdut.pdrive) v(xdut.ndrive) v(vddpa) v(vsspa) v(vdd)
* A 0.5 ps step limit: with 1 ps ngspice stalled at an input edge at 9.94 ns
* (timestep too small on the VSSPA source branch) at ss.
tran 1p 30.5n 0 0.5p
let vin = v(inp) - v(inn)
let ven = v(en)
let vd = v(xdut.d)
let ivddpa = -i(vvddpa)
let ivsspa = i(vvsspa)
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
wrdata enable.dat vin ven vd ivddpa ivsspa net_sw net_pgate net_ngate net_pin net_nin net_vddpa net_vsspa net_vdd
.endc
.end
