* Final drivers and class-D switches
.subckt core pin nin sw vddpa vsspa vdd vss

* P final driver
* The pull-down turns the P switch on against the Miller charge of a rising SW, so it is the wider side
xpdn pgate pin vss vss sg13_lv_nmos w=190u l=0.13u ng=38
xpdp pgate pin vdd vdd sg13_lv_pmos w=330u l=0.13u ng=66

* N final driver
* The pull-up turns the N switch on against a falling SW
xndn ngate nin vss vss sg13_lv_nmos w=40u l=0.13u ng=8
xndp ngate nin vdd vdd sg13_lv_pmos w=190u l=0.13u ng=38

* switches
* 4 ohm at tt and under 6 ohm at ss, 5u fingers
xsp sw pgate vddpa vddpa sg13_lv_pmos w=520u l=0.13u ng=104
* Body on VSSPA, its own source, so PA ground bounce gives no body effect
xsn sw ngate vsspa vsspa sg13_lv_nmos w=165u l=0.13u ng=33
.ends
