* Non-overlap generator with enable forcing
.subckt nol d en iref idac sp sn vdd vss

* bias diodes
* Long fingers for matching, the 2 nm length error being 0.8% at 0.26 um. Each
* diode drives two starving devices, one in each path.
xdref iref iref vss vss sg13_lv_nmos w=5u l=0.26u ng=5 $ 64 uA in
xddac idac idac vss vss sg13_lv_nmos w=5u l=0.26u ng=5 $ 36 to 486 uA in
* Every starved edge kicks its bias line through the starving device as the
* tail node falls at the end of the ramp. With 150 fF the lines rippled by
* 47 mV over a 1100 period, so the rising and falling edges saw different
* currents. 0.6 pF holds the ripple near 23 mV, and 1.4 pF (12 mV) took over
* 8 ns to settle after EN rose.
xcref iref vss cap_cmim w=20u l=20u $ about 0.6 pF
xcdac idac vss cap_cmim w=20u l=20u $ same as iref, so both settle alike

* Every starved stage steers its starving current rather than switching it.
* While the stage input is low, the current flows from vdd through the steering
* device, which holds the tail node where the switch will hold it, so the
* large starving device dumps no tail charge into the starved node. The
* steering gate is the stage input through a local inverter of one size.
*
* Both turn-on edges are made later than the turn-off edges at every code,
* which lifts the trim curve so that the supply-current search stops near
* 14 ps rather than 6 ps. Half of it comes from the plain pull-ups that turn
* a switch on (P stage 4, N stage 1, 1.8u against 2u) and half from the
* starving devices on iref (54u against 60u on idac). A gate delay grows at
* low supply while a starved delay shrinks with it, so the two halves drift
* in opposite directions and partly cancel.

* P path, stage 1 starved from iref
xp0n dp d vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ steering inverter
xp0p dp d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp1p ap d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2 $ small, the starved node carries little else
xp1n ap d tp1 vss sg13_lv_nmos w=3u l=0.13u ng=3 $ limits the current at high codes, which flattens the top of the trim curve
xp1x vdd dp tp1 vss sg13_lv_nmos w=3u l=0.13u ng=3 $ same as the switch, so the tail stays put
xp1s tp1 iref vss vss sg13_lv_nmos w=54u l=0.26u ng=54 $ 691 uA at iref, a starved ramp of about 30 ps
cwp ap vss 2f $ wire estimate, as on sp and sn at the top level

* P path, reader and plain stage
xp2n bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ reader cell
xp2p bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ reader cell
xp3n cp bp vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ reader load stage
xp3p cp bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ reader load stage

* P path, stage 4 starved from idac
xp5n cpb cp vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ steering inverter
xp5p cpb cp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp4p sp cp vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2 $ turn-on pull-up
xp4n sp cp tp4 vss sg13_lv_nmos w=3u l=0.13u ng=3
xp4x vdd cpb tp4 vss sg13_lv_nmos w=3u l=0.13u ng=3
xp4s tp4 idac vss vss sg13_lv_nmos w=60u l=0.26u ng=60 $ 12 times the diode

* N path, stage 1 starved from idac
xn0n dn d vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ same cell as P stage 1
xn0p dn d vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn1p an d vdd vdd sg13_lv_pmos w=1.8u l=0.13u ng=2 $ turn-on pull-up
xn1n an d tn1 vss sg13_lv_nmos w=3u l=0.13u ng=3
xn1x vdd dn tn1 vss sg13_lv_nmos w=3u l=0.13u ng=3
xn1s tn1 idac vss vss sg13_lv_nmos w=60u l=0.26u ng=60 $ 12 times the diode
cwn an vss 2f $ wire estimate, as on sp and sn at the top level

* N path, reader and plain stage
xn2n bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ reader cell
xn2p bn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ reader cell
xn3n cn bn vss vss sg13_lv_nmos w=8u l=0.13u ng=4 $ reader load stage
xn3p cn bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8 $ reader load stage

* N path, stage 4 starved from iref
xn5n cnb cn vss vss sg13_lv_nmos w=2u l=0.13u ng=2 $ same cell as P stage 1
xn5p cnb cn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn4p sn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn4n sn cn tn4 vss sg13_lv_nmos w=3u l=0.13u ng=3
xn4x vdd cnb tn4 vss sg13_lv_nmos w=3u l=0.13u ng=3
xn4s tn4 iref vss vss sg13_lv_nmos w=54u l=0.26u ng=54 $ same as P stage 1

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
* About 4 ns after EN rises. iref is within 1% only at about 6 ns (dac_nol at
* tt), but from code 2 up idac settles first, so the early edges only gain
* non-overlap.
xr1 ena rc1 vss rppd w=0.5u l=48u $ about 24 kohm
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
