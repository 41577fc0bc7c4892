* Non-overlap generator with enable forcing
.subckt nol d en iref idac sp sn vdd vss

* bias diodes
* Starving fingers are 0.43u/0.13u, four per diode finger. The short length keeps
* the tail node small: the charge it takes from the starved node at the start of
* each edge depends on thresholds and made the non-overlap drift 11% at ss_cold
* with 0.3u fingers.
xdref iref iref vss vss sg13_lv_nmos w=3.44u l=0.13u ng=8 $ 64 uA from the dac
xddac idac idac vss vss sg13_lv_nmos w=3.44u l=0.13u ng=8 $ 60 to 150 uA from the dac
* Decoupling keeps the kick from one starved edge off the next edge on the same
* bias. Larger caps hold off the bias for longer after EN rises.
xcref iref vss cap_cmim w=10u l=10u $ about 150 fF, settles about 2 ns after EN rises
xcdac idac vss cap_cmim w=10u l=10u $ same as iref, so both settle alike

* P path, stage 1 starved from iref
xp1p ap d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ small, the starved node carries little else
xp1n ap d tp1 vss sg13_lv_nmos w=3u l=0.13u ng=3 $ stays in triode above the starving device
xp1s tp1 iref vss vss sg13_lv_nmos w=12.04u l=0.13u ng=28 $ 3.5 times the diode, code 15 near 34 ps at tt, so at least 30 ps at ss and ff
cwp ap vss 2f $ wire estimate, as on sp and sn at the top level

* P path, reader and plain stage
xp2n bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ reader cell
xp2p bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ reader cell
xp3n cp bp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ reader load stage
xp3p cp bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ reader load stage

* P path, stage 4 starved from idac
xp4p sp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same cell as stage 1
xp4n sp cp tp4 vss sg13_lv_nmos w=3u l=0.13u ng=3 $ same cell as stage 1
xp4s tp4 idac vss vss sg13_lv_nmos w=12.04u l=0.13u ng=28 $ same ratio as stage 1

* N path, stage 1 starved from idac
xn1p an d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same cell as P stage 1
xn1n an d tn1 vss sg13_lv_nmos w=3u l=0.13u ng=3 $ same cell as P stage 1
xn1s tn1 idac vss vss sg13_lv_nmos w=12.04u l=0.13u ng=28 $ same ratio as P stage 1
cwn an vss 2f $ wire estimate, as on sp and sn at the top level

* N path, reader and plain stage
xn2n bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ reader cell
xn2p bn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ reader cell
xn3n cn bn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ reader load stage
xn3p cn bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ reader load stage

* N path, stage 4 starved from iref
xn4p sn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ same cell as P stage 1
xn4n sn cn tn4 vss sg13_lv_nmos w=3u l=0.13u ng=3 $ same cell as P stage 1
xn4s tn4 iref vss vss sg13_lv_nmos w=12.04u l=0.13u ng=28 $ same ratio as P stage 1

* forcing
* Stage 1 nodes are pulled high and sp, sn low, which is the d = 0 state of both
* paths. Every starved node carries one forcing device and one off dummy of the
* other type, so stage 1 and stage 4 see the same load.
xpfa ap en_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ beats the starved pull-down
xpda ap vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ dummy, matches xpfs
xpfs sp dis_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ holds sp low once cp is high
xpds sp vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ dummy, matches xpfa
xnfa an en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ as xpfa
xnda an vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ dummy, matches xnfs
xnfs sn dis_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ as xpfs
xnds sn vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ dummy, matches xnfa

* EN buffer
xe1n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ light load on the 1 kohm pin
xe1p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xe2n ena enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 $ drives the P force gate directly
xe2p ena enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* bias-good delay
* About 2 ns after EN rises, once iref and idac have settled into their caps
xr1 ena rc1 vss rppd w=0.5u l=24u $ about 12 kohm
xc1 rc1 vss cap_cmim w=10u l=10u $ about 150 fF
xd1n rc1b rc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ small, the slow input costs little crowbar
xd1p rc1b rc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd2n endl rc1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2p endl rc1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* good = ena and endl, falls with EN at once
xg1n goodb ena gm vss sg13_lv_nmos w=1u l=0.13u ng=1
xg2n gm endl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xg1p goodb ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg2p goodb endl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg3n good goodb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg3p good goodb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* P/N separation delay, about 0.5 ns
xr2 good rc2 vss rppd w=0.5u l=19u $ about 10 kohm
xc2 rc2 vss cap_cmim w=5u l=5u $ about 40 fF
xl1n rc2b rc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1p rc2b rc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xl2n late rc2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2p late rc2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* P released by ena and late, forced by ena alone
xa1n dis_p ena am vss sg13_lv_nmos w=1u l=0.13u ng=1
xa2n am late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xa1p dis_p ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2p dis_p late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa3n en_p dis_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xa3p en_p dis_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* N released by good, forced once late has fallen too
xo1n dis_n good vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo2n dis_n late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1p om good vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2p dis_n late om vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo3n en_n dis_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo3p en_n dis_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
