* wavbolt start: 1100 running through an EN rise, then through a supply ramp with EN tied to VDD, code 3
.include macro.inc
.include stimulus/start.inc
.param vdd=1.2
.param trim_code=3

* With ramp=0 the supplies are steady and EN rises at 1 ns. With ramp=1 both
* supplies and the EN source come up together from 0 V at 0.5 ns to the
* corner's supply at 1.5 ns, so that EN follows VDD through its 1 kohm.
.param ramp=0
vvdd vdd 0 pwl(0 {vdd*(1-ramp)} 0.5n {vdd*(1-ramp)} 1.5n {vdd})
vvddpa vddpa 0 pwl(0 {vdd*(1-ramp)} 0.5n {vdd*(1-ramp)} 1.5n {vdd})
vvsspa vsspa 0 0
ven en_source 0 pwl(0 0 {0.978n-ramp*0.478n} 0 {1.022n+ramp*0.478n} {vdd})

.control
set num_threads=1
save v(inp) v(inn) v(en) v(sw) i(vvddpa) i(vvsspa)
* core nets for the device stress
save v(xdut.xcore.pgate) v(xdut.xcore.ngate) v(xdut.pdrive) v(xdut.ndrive) v(vddpa) v(vsspa) v(vdd)
set wr_vecnames
set wr_singlescale
* A largest step of 2 ps, as in the cw bench, keeps CI within its CPU
* budget. Against 1 ps it moved the shoot-through by 0.2 mA and the device
* stress by 3 mV at most, at tt and ff.
foreach ramp 0 1
  alterparam ramp=$ramp
  reset
  tran 1p 25.2n 0 2p
  let vin = v(inp) - v(inn)
  let ven = v(en)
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
  wrdata start_$ramp vin ven ivddpa ivsspa net_sw net_pgate net_ngate net_pin net_nin net_vddpa net_vsspa net_vdd
end
.endc
.end
