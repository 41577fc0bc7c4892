* N gate pre-driver chain
*
* One kit instance a finger, with diffusion areas as in drvp
.subckt drvn in out vdd vss

* reader of the starved node, nol's reader cell
xn1_1 m1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn1_2 m1 in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp1_1 m1 in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u
xp1_2 m1 in vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.38p ps=4.68u pd=2.38u

* second stage
* Smaller than drvp's: the lighter reader load cuts the reader's share of the
* skew spread, and stage 3 needs less drive than on the P side. The 13.8u
* pull-up sets the falling-edge skew against drvp.
xn2_1 m2 m1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.57p ps=6.68u pd=3.38u
xn2_2 m2 m1 vss vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=0.57p ps=6.68u pd=3.38u
xp2_1 m2 m1 vdd vdd sg13_lv_pmos w=3.45u l=0.13u as=1.173p ad=0.6555p ps=7.58u pd=3.83u
xp2_2 m2 m1 vdd vdd sg13_lv_pmos w=3.45u l=0.13u as=0.6555p ad=0.6555p ps=3.83u pd=3.83u
xp2_3 m2 m1 vdd vdd sg13_lv_pmos w=3.45u l=0.13u as=0.6555p ad=0.6555p ps=3.83u pd=3.83u
xp2_4 m2 m1 vdd vdd sg13_lv_pmos w=3.45u l=0.13u as=1.173p ad=0.6555p ps=7.58u pd=3.83u

* taper
* The 16.4u pull-down sets the rising-edge skew against drvp, and it moves the
* slow corners about twice as far as tt, which sets the skew at ss_cold.
xn3_1 m3 m2 vss vss sg13_lv_nmos w=8.2u l=0.13u as=2.788p ad=1.558p ps=17.08u pd=8.58u
xn3_2 m3 m2 vss vss sg13_lv_nmos w=8.2u l=0.13u as=2.788p ad=1.558p ps=17.08u pd=8.58u
xp3_1 m3 m2 vdd vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=2.09p ps=22.68u pd=11.38u
xp3_2 m3 m2 vdd vdd sg13_lv_pmos w=11u l=0.13u as=2.09p ad=2.09p ps=11.38u pd=11.38u
xp3_3 m3 m2 vdd vdd sg13_lv_pmos w=11u l=0.13u as=2.09p ad=2.09p ps=11.38u pd=11.38u
xp3_4 m3 m2 vdd vdd sg13_lv_pmos w=11u l=0.13u as=3.74p ad=2.09p ps=22.68u pd=11.38u

* The wide pull-up drives the N turn-off and sets both edge delays equal to
* drvp's together with xp3. The pull-down feeds the 190u PMOS that turns the N
* switch on.
xn4_1 out m3 vss vss sg13_lv_nmos w=16.67u l=0.13u as=5.6678p ad=3.1673p ps=34.02u pd=17.05u
xn4_2 out m3 vss vss sg13_lv_nmos w=16.67u l=0.13u as=3.1673p ad=3.1673p ps=17.05u pd=17.05u
xn4_3 out m3 vss vss sg13_lv_nmos w=16.67u l=0.13u as=3.1673p ad=5.6678p ps=17.05u pd=34.02u
xp4_1 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=3.8p ps=40.68u pd=20.38u
xp4_2 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_3 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_4 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_5 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_6 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_7 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_8 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_9 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_10 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_11 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=3.8p ad=3.8p ps=20.38u pd=20.38u
xp4_12 out m3 vdd vdd sg13_lv_pmos w=20u l=0.13u as=6.8p ad=3.8p ps=40.68u pd=20.38u
.ends
