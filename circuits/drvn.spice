* N gate pre-driver chain
.subckt drvn in out vdd vss
* reader of the starved node
xn1 mid in vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1 mid in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
* fixed second stage, the reader's load
xn2 out mid vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp2 out mid vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8
.ends
