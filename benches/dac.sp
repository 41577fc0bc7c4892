dac alone: idac over iref at code 8, idac at every code, bit weights
.param vdd=1.2

vdd vdd 0 {vdd}

* One dac a code, each with its own 10 uA IBIAS and 1 Mohm across it, its
* pins from vdd or ground through 1 kohm, and iref and idac into copies of
* nol's input diode. The receiver tails are held at 0.6 V, near where the
* NMOS diodes of dac_nol hold them.
.subckt code_fixture vdd params: t0=0 t1=0 t2=0 t3=0
ibias ibias 0 10u
rbias ibias 0 1meg
ren vdd en 1k
vt0 t0pin 0 {t0*vdd}
vt1 t1pin 0 {t1*vdd}
vt2 t2pin 0 {t2*vdd}
vt3 t3pin 0 {t3*vdd}
rt0 t0pin trim0 1k
rt1 t1pin trim1 1k
rt2 t2pin trim2 1k
rt3 t3pin trim3 1k
xdac ibias en trim0 trim1 trim2 trim3 iref idac irx id2c vdd 0 dac
vmref iref irefd 0
xdref irefd irefd 0 0 sg13_lv_nmos w=5u l=0.26u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vmdac idac idacd 0
xddac idacd idacd 0 0 sg13_lv_nmos w=5u l=0.26u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
vrx irx 0 0.6
vd2c id2c 0 0.6
.ends

xc0 vdd code_fixture t0=0 t1=0 t2=0 t3=0
xc1 vdd code_fixture t0=1 t1=0 t2=0 t3=0
xc2 vdd code_fixture t0=0 t1=1 t2=0 t3=0
xc3 vdd code_fixture t0=1 t1=1 t2=0 t3=0
xc4 vdd code_fixture t0=0 t1=0 t2=1 t3=0
xc5 vdd code_fixture t0=1 t1=0 t2=1 t3=0
xc6 vdd code_fixture t0=0 t1=1 t2=1 t3=0
xc7 vdd code_fixture t0=1 t1=1 t2=1 t3=0
xc8 vdd code_fixture t0=0 t1=0 t2=0 t3=1
xc9 vdd code_fixture t0=1 t1=0 t2=0 t3=1
xc10 vdd code_fixture t0=0 t1=1 t2=0 t3=1
xc11 vdd code_fixture t0=1 t1=1 t2=0 t3=1
xc12 vdd code_fixture t0=0 t1=0 t2=1 t3=1
xc13 vdd code_fixture t0=1 t1=0 t2=1 t3=1
xc14 vdd code_fixture t0=0 t1=1 t2=1 t3=1
xc15 vdd code_fixture t0=1 t1=1 t2=1 t3=1

.control
set num_threads=1
op

* ratio at code 8 against 170/32 units
let iref8 = i(v.xc8.vmref)
let idac8 = i(v.xc8.vmdac)
let error_signed = (idac8 / iref8 / (170 / 32) - 1) * 100
let error_size = abs(error_signed)
let iref_ua = iref8 * 1e6
echo "iref_ua = $&iref_ua"
echo "ratio_error_signed_pct = $&error_signed"
echo "ratio_error_pct = $&error_size"

* Steps 3 to 4 and 7 to 8 are one unit by design.
let code = 0
let previous = 0
let step_min = 1e6
foreach probe v.xc0.vmdac v.xc1.vmdac v.xc2.vmdac v.xc3.vmdac v.xc4.vmdac v.xc5.vmdac
+ v.xc6.vmdac v.xc7.vmdac v.xc8.vmdac v.xc9.vmdac v.xc10.vmdac v.xc11.vmdac
+ v.xc12.vmdac v.xc13.vmdac v.xc14.vmdac v.xc15.vmdac
  let idac_ua = i($probe) * 1e6
  echo "idac_ua_code$&code = $&idac_ua"
  let step = idac_ua - previous
  if code > 0 and step < step_min
    let step_min = step
  end
  let previous = idac_ua
  let code = code + 1
end
echo "min_step_ua = $&step_min"

* bit weights: each bit's step from code 0 over bit 0's, against 2, 4 and 8
let unit_step = i(v.xc1.vmdac) - i(v.xc0.vmdac)
let weight1 = (i(v.xc2.vmdac) - i(v.xc0.vmdac)) / unit_step
let weight2 = (i(v.xc4.vmdac) - i(v.xc0.vmdac)) / unit_step
let weight3 = (i(v.xc8.vmdac) - i(v.xc0.vmdac)) / unit_step
let error1 = abs(weight1 / 2 - 1) * 100
let error2 = abs(weight2 / 4 - 1) * 100
let error3 = abs(weight3 / 8 - 1) * 100
echo "bit_weight = $&weight1"
echo "bit_weight = $&weight2"
echo "bit_weight = $&weight3"
echo "weight_error_pct = $&error1"
echo "weight_error_pct = $&error2"
echo "weight_error_pct = $&error3"
.endc
.end
