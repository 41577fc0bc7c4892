* P gate pre-driver chain
.subckt drvp in out vdd vss

* reader of the starved node
xn1 m1 in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 m1 in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2

* fixed second stage, the reader's load
xn2 m2 m1 vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp2 m2 m1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* taper
xn3 m3 m2 vss vss sg13_lv_nmos w=28u l=0.13u ng=6
xp3 m3 m2 vdd vdd sg13_lv_pmos w=56u l=0.13u ng=11

* Sized with the 190u/330u final driver for P gate edges under 45 ps at ss
xn4 out m3 vss vss sg13_lv_nmos w=90u l=0.13u ng=18
xp4 out m3 vdd vdd sg13_lv_pmos w=180u l=0.13u ng=36
.ends
