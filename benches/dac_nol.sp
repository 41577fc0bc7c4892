* dac and nol block bench: non-overlap per code, pulse width, power, enable sequencing
.include ../circuits/dac.spice
.include ../circuits/nol.spice
.param vdd=1.2

* supplies, dac and nol apart from the bench drivers and loads
vdac vdda 0 {vdd}
vnol vddn 0 {vdd}
vbench vddb 0 {vdd}
vhalf half 0 {vdd/2}

* IBIAS, 10 uA sink with 1 Mohm across
ibias ibias 0 10u
rbias ibias 0 1meg

* EN low until 0.5 ns, high until 25 ns. The bias lines take about 7 ns to
* settle after EN rises, so the first measured word starts at 10.25 ns. The
* run ends 5 ns after EN falls, once the static forcing is on.
ven enpin 0 pwl(0 0 0.5n 0 0.55n {vdd} 25n {vdd} 25.05n 0)
ren enpin en 1k

* code 0, code 8 from 15.25 ns, code 15 from 20.25 ns
vt0 t0pin 0 pwl(0 0 20.25n 0 20.3n {vdd})
vt1 t1pin 0 pwl(0 0 20.25n 0 20.3n {vdd})
vt2 t2pin 0 pwl(0 0 20.25n 0 20.3n {vdd})
vt3 t3pin 0 pwl(0 0 15.25n 0 15.3n {vdd})
rt0 t0pin trim0 1k
rt1 t1pin trim1 1k
rt2 t2pin trim2 1k
rt3 t3pin trim3 1k

* data word 000100110110011011 at 3.6 Gb/s, 35 ps edges (10-90%), repeated every 5 ns
* Time zero of the word is the middle of its first bit, so the word starts at 0.25 ns.
vdata din 0 pwl(0 0 672.57p 0 716.32p {vdd} 950.35p {vdd} 994.10p 0 1505.91p 0 1549.66p {vdd}
+ 2061.47p {vdd} 2105.22p 0 2339.25p 0 2383.00p {vdd} 2894.81p {vdd} 2938.56p 0 3450.37p 0
+ 3494.12p {vdd} 4005.93p {vdd} 4049.68p 0 4283.71p 0 4327.46p {vdd} 4839.27p {vdd} 4883.02p 0
+ 5000.04p 0) r=0 td=388.89p

* two inverters give d a CMOS edge
xi1n db din 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xi1p db din vddb vddb sg13_lv_pmos w=4u l=0.13u ng=2
xi2n d db 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xi2p d db vddb vddb sg13_lv_pmos w=16u l=0.13u ng=8

xdac ibias bias_on trim0 trim1 trim2 trim3 iref idac irx id2c vdda 0 dac
xnol d en iref idac sp sn bias_on vddn 0 nol

* receiver tails into NMOS diodes
xrxd irx irx 0 0 sg13_lv_nmos w=4u l=0.3u ng=4
xd2cd id2c id2c 0 0 sg13_lv_nmos w=4u l=0.3u ng=4

* sp and sn loads as in drvp and drvn: wire estimate 2 fF, reader, second stage
* (8u/16u on sp, 6u/13.8u on sn),
* then stage 3 (20u/40u), itself loaded by a stage-4 gate (60u/120u)
csp sp 0 2f
xrpn rp sp 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xrpp rp sp vddb vddb sg13_lv_pmos w=4u l=0.13u ng=2
xqpn qp rp 0 0 sg13_lv_nmos w=8u l=0.13u ng=4
xqpp qp rp vddb vddb sg13_lv_pmos w=16u l=0.13u ng=8
xtpn tp qp 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xtpp tp qp vddb vddb sg13_lv_pmos w=40u l=0.13u ng=8
xfpn 0 tp 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
xfpp vddb tp vddb vddb sg13_lv_pmos w=120u l=0.13u ng=24
csn sn 0 2f
xrnn rn sn 0 0 sg13_lv_nmos w=2u l=0.13u ng=2
xrnp rn sn vddb vddb sg13_lv_pmos w=4u l=0.13u ng=2
xqnn qn rn 0 0 sg13_lv_nmos w=6u l=0.13u ng=2
xqnp qn rn vddb vddb sg13_lv_pmos w=13.8u l=0.13u ng=4
xtnn tn qn 0 0 sg13_lv_nmos w=20u l=0.13u ng=4
xtnp tn qn vddb vddb sg13_lv_pmos w=40u l=0.13u ng=8
xfnn 0 tn 0 0 sg13_lv_nmos w=60u l=0.13u ng=12
xfnp vddb tn vddb vddb sg13_lv_pmos w=120u l=0.13u ng=24

.control
set num_threads=1
save v(half) v(d) v(xnol.d) v(sp) v(sn) v(rp) v(rn) v(qp) v(qn) v(iref) v(xnol.ap) v(xnol.an)
+ v(xnol.cp) v(xnol.cn)
+ v(xnol.forced) v(xnol.pass) v(xnol.late) i(vdac) i(vnol)
tran 1p 30n

* meas prints its own lines; they go to /dev/null so that only the figures below are read

let h = v(half)[0]
let vsupply = 2*h
let tbit = 277.78e-12
let h90 = 1.8*h

* The path figures are taken from stage 1's input, the gated d inside nol,
* whose data gate lags the bench's d by about 320 ps at tt. Every window
* below moves by that lag.
meas tran d_first when v(d)=$&h rise=1 td=10n > /dev/null
meas tran gated_first when v(xnol.d)=$&h rise=1 td=$&d_first > /dev/null
let lag = gated_first - d_first

* non-overlap and isolated pulses, word k holds code 0, 8, 15
* Widths are taken after the 8u/16u stages, where the slow reads of both paths have
* passed the same kind of stage.
let k = 2
foreach code 0 8 15
  let w = 0.25e-9 + 5.00004e-9*k
  let a1 = w + 3*tbit - 60e-12 + lag
  let a2 = w + 4*tbit - 60e-12 + lag
  let a3 = w + 8*tbit - 60e-12 + lag
  let a4 = w + 9*tbit - 60e-12 + lag

  meas tran d_r1 when v(xnol.d)=$&h rise=1 td=$&a1 > /dev/null
  meas tran d_f1 when v(xnol.d)=$&h fall=1 td=$&a2 > /dev/null
  meas tran d_f0 when v(xnol.d)=$&h fall=1 td=$&a3 > /dev/null
  meas tran d_r0 when v(xnol.d)=$&h rise=1 td=$&a4 > /dev/null
  meas tran p_on1 when v(rp)=$&h fall=1 td=$&a1 > /dev/null
  meas tran n_off1 when v(rn)=$&h fall=1 td=$&a1 > /dev/null
  meas tran p_off1 when v(rp)=$&h rise=1 td=$&a2 > /dev/null
  meas tran n_on1 when v(rn)=$&h rise=1 td=$&a2 > /dev/null
  meas tran p_q1 when v(qp)=$&h rise=1 td=$&a1 > /dev/null
  meas tran n_q1 when v(qn)=$&h fall=1 td=$&a2 > /dev/null
  meas tran n_q0 when v(qn)=$&h fall=1 td=$&a3 > /dev/null
  meas tran p_q0 when v(qp)=$&h rise=1 td=$&a4 > /dev/null

  let nol_rise = (p_on1 - n_off1)*1e12
  let nol_fall = (n_on1 - p_off1)*1e12
  let width_high = ((n_q1 - p_q1) - (d_f1 - d_r1))*1e12
  let width_low = ((p_q0 - n_q0) - (d_r0 - d_f0))*1e12
  echo "nol_rise_ps_code$code = $&nol_rise"
  echo "nol_fall_ps_code$code = $&nol_fall"
  echo "width_high_error_ps_code$code = $&width_high"
  echo "width_low_error_ps_code$code = $&width_low"

  * Level of each starved node as its input starts the opposite edge; near 0 V
  * means the starved ramp reached its rail within the isolated bit.
  meas tran ap_floor find v(xnol.ap) when v(xnol.d)=$&h90 fall=1 td=$&a2 > /dev/null
  meas tran an_floor find v(xnol.an) when v(xnol.d)=$&h90 fall=1 td=$&a2 > /dev/null
  meas tran sp_floor find v(sp) when v(xnol.cp)=$&h90 fall=1 td=$&a4 > /dev/null
  meas tran sn_floor find v(sn) when v(xnol.cn)=$&h90 fall=1 td=$&a4 > /dev/null
  echo "ap_floor_v_code$code = $&ap_floor"
  echo "an_floor_v_code$code = $&an_floor"
  echo "sp_floor_v_code$code = $&sp_floor"
  echo "sn_floor_v_code$code = $&sn_floor"
  let k = k + 1
end

* starved stage 1 of the P path at I_ref
let a1 = 0.25e-9 + 2*5.00004e-9 + 3*tbit - 60e-12 + lag
meas tran d_r1 when v(xnol.d)=$&h rise=1 td=$&a1 > /dev/null
meas tran ap_fall when v(xnol.ap)=$&h fall=1 td=$&a1 > /dev/null
let starved = (ap_fall - d_r1)*1e12
echo "starved_delay_ps = $&starved"

* d to sp and sn, turn-on edges at code 8
let a1 = 0.25e-9 + 3*5.00004e-9 + 3*tbit - 60e-12 + lag
let a2 = a1 + tbit
meas tran d_r1 when v(xnol.d)=$&h rise=1 td=$&a1 > /dev/null
meas tran d_f1 when v(xnol.d)=$&h fall=1 td=$&a2 > /dev/null
meas tran sp_r1 when v(sp)=$&h rise=1 td=$&a1 > /dev/null
meas tran sn_f1 when v(sn)=$&h fall=1 td=$&a2 > /dev/null
let delay_p = (sp_r1 - d_r1)*1e12
let delay_n = (sn_f1 - d_f1)*1e12
echo "delay_p_on_ps = $&delay_p"
echo "delay_n_on_ps = $&delay_n"

* supply, dac and nol while enabled
meas tran idac_avg avg i(vdac) from=11n to=25n > /dev/null
meas tran inol_avg avg i(vnol) from=11n to=25n > /dev/null
let dac_mw = -idac_avg*vsupply*1e3
let nol_mw = -inol_avg*vsupply*1e3
let supply_mw = dac_mw + nol_mw
echo "dac_mw = $&dac_mw"
echo "nol_mw = $&nol_mw"
echo "supply_mw = $&supply_mw"

* enable order: static forcing and data release after EN rises, backstop and
* static forcing after EN falls
let en_rise = 0.525e-9
let en_fall = 25.025e-9
meas tran force_off when v(xnol.forced)=$&h fall=1 td=0.5n > /dev/null
meas tran data_on when v(xnol.pass)=$&h rise=1 td=0.5n > /dev/null
meas tran backstop when v(xnol.late)=$&h fall=1 td=25n > /dev/null
meas tran force_on when v(xnol.forced)=$&h rise=1 td=25n > /dev/null
let force_release_ns = (force_off - en_rise)*1e9
let data_release_ns = (data_on - en_rise)*1e9
let backstop_ns = (backstop - en_fall)*1e9
let force_ns = (force_on - en_fall)*1e9
echo "force_release_ns = $&force_release_ns"
echo "data_release_ns = $&data_release_ns"
echo "backstop_ns = $&backstop_ns"
echo "force_ns = $&force_ns"

* bias settled to 1% after EN rise
meas tran iref_final find v(iref) at=14n > /dev/null
let iref_good = 0.99*iref_final
meas tran bias_good when v(iref)=$&iref_good rise=1 td=0.5n > /dev/null
let bias_good_ns = (bias_good - en_rise)*1e9
echo "bias_good_ns = $&bias_good_ns"

* held states while EN is low
meas tran sp_low_max max v(sp) from=0.1n to=0.45n > /dev/null
meas tran sn_low_max max v(sn) from=0.1n to=0.45n > /dev/null
meas tran ap_high_min min v(xnol.ap) from=0.1n to=0.45n > /dev/null
meas tran an_high_min min v(xnol.an) from=0.1n to=0.45n > /dev/null
meas tran sp_off_max max v(sp) from=26.5n to=28n > /dev/null
meas tran sn_off_max max v(sn) from=26.5n to=28n > /dev/null
echo "sp_max_disabled_v = $&sp_low_max"
echo "sn_max_disabled_v = $&sn_low_max"
echo "ap_min_disabled_v = $&ap_high_min"
echo "an_min_disabled_v = $&an_high_min"
echo "sp_max_after_disable_v = $&sp_off_max"
echo "sn_max_after_disable_v = $&sn_off_max"
.endc
.end
