* Differential to CMOS converter for d
.subckt d2c inp inn ibn d vdd vss

* tail bias
xmdiode ibn ibn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
xmtail tail ibn vss vss sg13_lv_nmos w=60u l=0.26u ng=12 $ 1:60, 1.2 mA

* input pair on pmos diode loads
xminp up inp tail vss sg13_lv_nmos w=20u l=0.13u ng=10 $ steers fully on the rx swing
xminn down inn tail vss sg13_lv_nmos w=20u l=0.13u ng=10
* Wide diodes keep the pair out of triode. With 14u diodes at 1.6 mA the off
* side kept conducting and d stopped about 60 mV short of vdd.
xmdiodeup up up vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10
xmdiodedown down down vdd vdd sg13_lv_pmos w=20u l=0.13u ng=10

* diode floor currents
* About 30 uA keeps each diode out of subthreshold while its side of the pair
* is off. Twice that left d 46 mV under vdd, since the sink copies the off
* diode's current.
xmfloorup up ibn vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1
xmfloordown down ibn vss vss sg13_lv_nmos w=1.5u l=0.26u ng=1

* push-pull output
* The mirrors drive d with no buffer. The pull-down passes one mirror more
* than the pull-up, so it is made the stronger of the two.
xmsource d up vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14 $ gain 1.4
* The copy is longer than its diode on purpose. Its drain sits one NMOS Vgs
* above ground, so at 0.13 um it fell into triode at ss_cold and its gain
* went from 0.72 at ff to 0.54. At 0.18 um it spans 0.61 to 0.68 and the
* isolated widths of the four corners lie within 2.1 ps of 277.8 ps.
xmcopy sink down vdd vdd sg13_lv_pmos w=22u l=0.18u ng=11
xmsinkdiode sink sink vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmsink d sink vss vss sg13_lv_nmos w=18u l=0.13u ng=9 $ gain 2.25
.ends
