* Final drivers and class-D switches
.subckt core pin nin sw vddpa vsspa vdd vss

* P final driver
* Sized for the fastest P gate edges that the fixed 8u/16u stage can feed at ss.
* A larger driver slows its own input edge by more than it gains.
xpdn pgate pin vss vss sg13_lv_nmos w=60u l=0.13u ng=12
xpdp pgate pin vdd vdd sg13_lv_pmos w=140u l=0.13u ng=28

* N final driver
* Widths set for equal pin-to-pgate and nin-to-ngate delays at tt, both edges
xndn ngate nin vss vss sg13_lv_nmos w=22u l=0.13u ng=4
xndp ngate nin vdd vdd sg13_lv_pmos w=34u l=0.13u ng=7

* dummy gate load on nin
* Brings the nin load up to the P driver's 60u/140u input, so both 8u/16u stages see the same load
xdumn vss nin vss vss sg13_lv_nmos w=38u l=0.13u ng=8
xdump vdd nin vdd vdd sg13_lv_pmos w=106u l=0.13u ng=21

* switches
* 4 ohm at tt and under 6 ohm at ss, 5u fingers
xsp sw pgate vddpa vddpa sg13_lv_pmos w=520u l=0.13u ng=104
* Body on VSSPA, its own source, so PA ground bounce gives no body effect
xsn sw ngate vsspa vsspa sg13_lv_nmos w=165u l=0.13u ng=33
.ends
