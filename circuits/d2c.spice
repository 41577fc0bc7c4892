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
* Each diode keeps about 60 uA while its side of the pair is off, so neither
* mirror drops into subthreshold between edges. Without the floor the off
* diode held 4 uA at ss_cold against 80 uA at ff, and the turn-on of each
* mirror started from a different place at each corner.
xmfloorup up ibn vss vss sg13_lv_nmos w=3u l=0.26u ng=1
xmfloordown down ibn vss vss sg13_lv_nmos w=3u l=0.26u ng=1

* push-pull output
* The mirrors drive d with no buffer. The d edges are slower than an inverter's,
* but the delay to the nol reader outputs is still shorter. The pull-down passes
* one mirror more than the pull-up, so its gain is 1.8 against 1.4.
xmsource d up vdd vdd sg13_lv_pmos w=28u l=0.13u ng=14 $ gain 1.4
xmcopy sink down vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ gain 0.8
xmsinkdiode sink sink vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xmsink d sink vss vss sg13_lv_nmos w=18u l=0.13u ng=9 $ gain 2.25
.ends
