* N gate pre-driver chain
.subckt drvn in out vdd vss

* reader of the starved node
xn1 m1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 m1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* fixed second stage, the reader's load
xn2 m2 m1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp2 m2 m1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* Dummy gates on m2 trim the stage-2 load so that both chains match drvp's delays
xdn2 vss m2 vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xdp2 vdd m2 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1

* taper
xn3 m3 m2 vss vss sg13_lv_nmos w=16u l=0.13u ng=3
xp3 m3 m2 vdd vdd sg13_lv_pmos w=32u l=0.13u ng=6

* The wide pull-down gives a fast N turn-on edge through the 190u PMOS of the final
* driver. The pull-up width sets the rise delay equal to drvp's.
xn4 out m3 vss vss sg13_lv_nmos w=60u l=0.13u ng=12
xp4 out m3 vdd vdd sg13_lv_pmos w=197u l=0.13u ng=39
.ends
