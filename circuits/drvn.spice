* N gate pre-driver chain
.subckt drvn in out vdd vss

* reader of the starved node
xn1 m1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 m1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* second stage
* Smaller than drvp's 8u/16u: the lighter reader load cuts the reader's share of
* the skew spread, and stage 3 needs less drive than on the P side.
xn2 m2 m1 vss vss sg13_lv_nmos w=6u l=0.13u ng=3
xp2 m2 m1 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6

* taper
xn3 m3 m2 vss vss sg13_lv_nmos w=20u l=0.13u ng=4
xp3 m3 m2 vdd vdd sg13_lv_pmos w=44u l=0.13u ng=9 $ fanout under 6, a slower stage 3 set the falling-edge spread

* The wide pull-up drives the N turn-off and sets both edge delays equal to drvp's
* together with xp3. The pull-down feeds the 190u PMOS that turns the N switch on.
xn4 out m3 vss vss sg13_lv_nmos w=50u l=0.13u ng=10
xp4 out m3 vdd vdd sg13_lv_pmos w=240u l=0.13u ng=48
.ends
