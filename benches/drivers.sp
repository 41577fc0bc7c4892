wavbolt driver chains: P against N turn-on skew of drvp and drvn
.param vdd=1.2
.csparam vsup={vdd}

vdd vdd 0 {vdd}
vhalf half 0 {vdd/2}

* One source drives both chains. Its 30 ps ramps stand in for the starved
* nodes sp and sn that the chains read in the macro.
vin in 0 pulse(0 {vdd} 100p 30p 30p 470p 1n)
xdrvp in pdrive vdd 0 drvp
xdrvn in ndrive vdd 0 drvn

* Loads as in the macro: the gates of the core's final drivers (xpdn, xpdp on
* pdrive, xndn, xndp on ndrive) and the 5 fF wire estimate. The drains sit on
* half supply, since the final drivers' outputs are not simulated here.
xpdn half pdrive 0 0 sg13_lv_nmos w=190u l=0.13u ng=38
xpdp half pdrive vdd vdd sg13_lv_pmos w=330u l=0.13u ng=66
xndn half ndrive 0 0 sg13_lv_nmos w=40u l=0.13u ng=8
xndp half ndrive vdd vdd sg13_lv_pmos w=190u l=0.13u ng=38
cw_pdrive pdrive 0 5f
cw_ndrive ndrive 0 5f

.control
set num_threads=1
save v(in) v(pdrive) v(ndrive)
tran 0.2p 1.2n

* delays from the input's half-supply crossing to each output's
let half = vsup/2
meas tran drvp_rise trig v(in) val=$&half rise=1 targ v(pdrive) val=$&half rise=1 > /dev/null
meas tran drvp_fall trig v(in) val=$&half fall=1 targ v(pdrive) val=$&half fall=1 > /dev/null
meas tran drvn_rise trig v(in) val=$&half rise=1 targ v(ndrive) val=$&half rise=1 > /dev/null
meas tran drvn_fall trig v(in) val=$&half fall=1 targ v(ndrive) val=$&half fall=1 > /dev/null
let drvp_rise_ps = drvp_rise*1e12
let drvp_fall_ps = drvp_fall*1e12
let drvn_rise_ps = drvn_rise*1e12
let drvn_fall_ps = drvn_fall*1e12

* The P switch turns on as pdrive rises and the N switch as ndrive falls
let turn_on_skew_ps = abs(drvp_rise_ps - drvn_fall_ps)
echo "drvp_rise_ps = $&drvp_rise_ps"
echo "drvp_fall_ps = $&drvp_fall_ps"
echo "drvn_rise_ps = $&drvn_rise_ps"
echo "drvn_fall_ps = $&drvn_fall_ps"
echo "turn_on_skew_ps = $&turn_on_skew_ps"
.endc
.end
