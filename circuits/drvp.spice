* P gate pre-driver chain
*
* One kit instance a finger, since the kit draws its 2 nm length error once per
* instance. Shared diffusions give each finger w x 0.19u and w + 0.38u, end
* diffusions w x 0.34u and 2 (w + 0.34u), as Magic extracts them.
.subckt drvp in out vdd vss

* reader of the starved node, nol's reader cell
xn1_1 m1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn1_2 m1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp1_1 m1 in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u
xp1_2 m1 in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u

* second stage, the reader's load as in nol
xn2_1 m2 m1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xn2_2 m2 m1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xp2_1 m2 m1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u
xp2_2 m2 m1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xp2_3 m2 m1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=0.76p ad=0.76p ps=4.38u pd=4.38u
xp2_4 m2 m1 vdd vdd sg13_lv_pmos w=4u l=0.13u as=1.36p ad=0.76p ps=8.68u pd=4.38u

* taper
xn3_1 m3 m2 vss vss sg13_lv_nmos w=9.33u l=0.13u as=3.1722p ad=1.7727p ps=19.34u pd=9.71u
xn3_2 m3 m2 vss vss sg13_lv_nmos w=9.33u l=0.13u as=1.7727p ad=1.7727p ps=9.71u pd=9.71u
xn3_3 m3 m2 vss vss sg13_lv_nmos w=9.33u l=0.13u as=1.7727p ad=3.1722p ps=9.71u pd=19.34u
xp3_1 m3 m2 vdd vdd sg13_lv_pmos w=9.33u l=0.13u as=3.1722p ad=1.7727p ps=19.34u pd=9.71u
xp3_2 m3 m2 vdd vdd sg13_lv_pmos w=9.33u l=0.13u as=1.7727p ad=1.7727p ps=9.71u pd=9.71u
xp3_3 m3 m2 vdd vdd sg13_lv_pmos w=9.33u l=0.13u as=1.7727p ad=1.7727p ps=9.71u pd=9.71u
xp3_4 m3 m2 vdd vdd sg13_lv_pmos w=9.33u l=0.13u as=1.7727p ad=1.7727p ps=9.71u pd=9.71u
xp3_5 m3 m2 vdd vdd sg13_lv_pmos w=9.33u l=0.13u as=1.7727p ad=1.7727p ps=9.71u pd=9.71u
xp3_6 m3 m2 vdd vdd sg13_lv_pmos w=9.33u l=0.13u as=3.1722p ad=1.7727p ps=19.34u pd=9.71u

* Feeds the 190u/330u final driver. Fingers of 18u and 20u hold the instance
* count down, and six or more PMOS fingers leave little of the length error.
xn4_1 out m3 vss vss sg13_lv_nmos w=18u l=0.13u as=6.12p ad=3.42p ps=36.68u pd=18.38u
xn4_2 out m3 vss vss sg13_lv_nmos w=18u l=0.13u as=3.42p ad=3.42p ps=18.38u pd=18.38u
xn4_3 out m3 vss vss sg13_lv_nmos w=18u l=0.13u as=3.42p ad=3.42p ps=18.38u pd=18.38u
xn4_4 out m3 vss vss sg13_lv_nmos w=18u l=0.13u as=3.42p ad=3.42p ps=18.38u pd=18.38u
xn4_5 out m3 vss vss sg13_lv_nmos w=18u l=0.13u as=3.42p ad=6.12p ps=18.38u pd=36.68u
xp4_1 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=3.8p ps=40.68u pd=20.38u
xp4_2 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_3 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_4 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_5 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_6 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_7 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_8 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_9 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=6.8p ps=20.38u pd=40.68u
.ends
