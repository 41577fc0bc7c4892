nol block bench: turn-on paths and output non-overlap at code 8, trim point and corner
.param vdd=1.2

vdd vdd 0 {vdd}
vbench vddb 0 {vdd}
vhalf half 0 {vdd/2}
ven en 0 {vdd}

* code 8 bias, 32 and 170 units of 2 uA
iiref vddb iref 64u
iidac vddb idac 340u

* 1100 at 3.6 Gb/s with 35 ps edges (10-90%), through two inverters for a CMOS edge
vdata din 0 pulse(0 {vdd} 300p 43.75p 43.75p 511.81p 1111.11p)
xi1n db din 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xi1p db din vddb vddb sg13_lv_pmos w=4u l=0.13u ng=2
xi2n d db 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xi2p d db vddb vddb sg13_lv_pmos w=16u l=0.13u ng=8

xnol d en iref idac sp sn bias_on vdd 0 nol

* sp and sn loaded by their chains and the top-level wire estimate; the
* chain outputs carry 20 fF in place of the final drivers
csp sp 0 2f
csn sn 0 2f
xdrvp sp pdrive vddb 0 drvp
xdrvn sn ndrive vddb 0 drvn
cpdrive pdrive 0 20f
cndrive ndrive 0 20f

.control
set num_threads=1
save v(half) v(d) v(sp) v(sn) v(xdrvp.m1) v(xdrvn.m1)

* The corner first, then the trim point (27 C, 1.2 V) in the same session,
* so that a mismatch sample stays the same part
let pass = 0
foreach point corner trim
  if pass = 1
    alterparam vdd=1.2
    reset
    option temp=27
  end
  tran 0.5p 3.2n
  let h = v(half)[0]

  * second period: d rises near 1.41 ns and falls two bits later
  meas tran d_rise when v(d)=$&h rise=1 td=1.3n > /dev/null
  meas tran d_fall when v(d)=$&h fall=1 td=1.3n > /dev/null
  meas tran sp_rise when v(sp)=$&h rise=1 td=$&d_rise > /dev/null
  meas tran sn_rise when v(sn)=$&h rise=1 td=$&d_rise > /dev/null
  meas tran sp_fall when v(sp)=$&h fall=1 td=$&d_fall > /dev/null
  meas tran sn_fall when v(sn)=$&h fall=1 td=$&d_fall > /dev/null
  meas tran p_read when v(xdrvp.m1)=$&h fall=1 td=$&d_rise > /dev/null
  meas tran n_read when v(xdrvn.m1)=$&h rise=1 td=$&d_fall > /dev/null

  * non-overlap at nol's outputs: N off to P on for a rising SW, P off to
  * N on for a falling one
  let rise = (sp_rise - sn_rise)*1e12
  let fall = (sn_fall - sp_fall)*1e12
  set rise_$point = $&rise
  set fall_$point = $&fall

  if pass = 0
    * P turn-on from d rising, N turn-on from d falling, at the reader
    * cells that read sp and sn (the first stage of drvp and drvn), where
    * both paths have passed one starved edge, one plain pull-up and a
    * reader of each
    let delay_p = (p_read - d_rise)*1e12
    let delay_n = (n_read - d_fall)*1e12
    let skew = abs(delay_p - delay_n)
    let skew_outputs = abs((sp_rise - d_rise) - (sn_fall - d_fall))*1e12
    echo "delay_p_on_ps = $&delay_p"
    echo "delay_n_on_ps = $&delay_n"
    echo "turn_on_skew_ps = $&skew"
    echo "turn_on_skew_outputs_ps = $&skew_outputs"
  end
  let pass = pass + 1
end

echo "nol_trim_ps = $rise_trim"
echo "nol_trim_ps = $fall_trim"
echo "nol_corner_ps = $rise_corner"
echo "nol_corner_ps = $fall_corner"
let drift_rise = abs($rise_corner - $rise_trim)
let drift_fall = abs($fall_corner - $fall_trim)
echo "drift_ps = $&drift_rise"
echo "drift_ps = $&drift_fall"
.endc
.end
