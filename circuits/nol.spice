* Non-overlap generator with enable forcing
.subckt nol data en iref idac sp sn bias_on vdd vss

* Each device is written as the fingers the layout will draw, one kit instance
* a finger with Magic's shared diffusions, because the kit draws its 2 nm
* length error once per instance and the extraction gets one per finger. The
* kit divides its outer fringe capacitance (cfrw) by ng, so single fingers also
* carry ng times the fringe of one instance with ng fingers, as the extraction
* will. That slowed every starved stage by about 9%.
*
* The starving devices are the exception. Their length draws moved the
* non-overlap by 0.3 ps at most, so each is one instance with the summed
* diffusions of its fingers, which saves 42 instances of simulation time. LVS
* refuses plain capacitors, so the fringe of their other fingers (10 fF and
* 11 fF from gate to each side) is not written here. The benches take it from
* the extraction, where scripts/merge_fingers.tcl adds it back as it merges
* these four, and the extraction also carries the wire on ap and an.

* bias diodes
* Each diode drives two starving devices, one in each path, all of 5u fingers
* at 0.26u. Narrower diode fingers than mirror fingers moved the mirror ratio by
* about 15%. One finger is enough because threshold sets the diode spread: a
* 2 nm longer ref diode moved the non-overlap by only 0.1 ps.
xdref iref iref vss vss sg13_lv_nmos w=5u l=0.26u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 64 uA in
xddac idac idac vss vss sg13_lv_nmos w=5u l=0.26u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 36 to 486 uA in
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
* Drift balance. Each SW edge's non-overlap is the iref-starved turn-on less
* the idac-starved turn-off. The starved ramp grows with the supply (C V / I
* from a fixed bench current), while a plain or switch-limited delay shrinks
* with it, so about 40% of the trimmed non-overlap is kept as plain delay on
* the turn-on side. It comes from the narrow 0.8u switches of the iref
* stages, which are as switch-limited at 0.9 mA as the idac stages are at
* the trimmed codes, so both edges also drift alike with temperature. The
* turn-on pull-ups (2.38u in P stage 4, 2.16u in N stage 1) and the iref
* starving devices then centre the trimmed value. The P one is a finger
* wider than the N one, which balances the P and N turn-on paths at ff.

* P path, stage 1 starved from iref
xp0n_1 dp d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ steering inverter
xp0n_2 dp d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp0p_1 dp d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xp0p_2 dp d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xp1p_1 ap d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ small, the starved node carries little else
xp1p_2 ap d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp1n_1 ap d tp1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.152p ps=2.28u pd=1.18u $ narrow, so the iref stage drifts with temperature as the idac stage does
xp1n_2 ap d tp1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.152p ps=1.18u pd=1.18u
xp1n_3 ap d tp1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.272p ps=1.18u pd=2.28u
xp1x_1 vdd dp tp1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.152p ps=2.28u pd=1.18u $ same as the switch, so the tail stays put
xp1x_2 vdd dp tp1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.152p ps=1.18u pd=1.18u
xp1x_3 vdd dp tp1 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.272p ps=1.18u pd=2.28u
xp1s tp1 iref vss vss sg13_lv_nmos w=70u l=0.26u ng=14 as=14.3p ad=14.3p ps=82.1u pd=82.1u $ 896 uA at iref

* P path, reader and plain stage
xp2n_1 bp ap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ reader cell
xp2n_2 bp ap vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp2p_1 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u $ reader cell
xp2p_2 bp ap vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xp3n_1 cp bp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u $ reader load stage, drvp's second stage
xp3n_2 cp bp vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xp3p_1 cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xp3p_2 cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
xp3p_3 cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
xp3p_4 cp bp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u

* P path, stage 4 starved from idac
xp5n_1 cpb cp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ steering inverter
xp5n_2 cpb cp vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp5p_1 cpb cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xp5p_2 cpb cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xp4p_1 sp cp vdd vdd sg13_lv_pmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.2261p ps=3.06u pd=1.57u $ turn-on pull-up
xp4p_2 sp cp vdd vdd sg13_lv_pmos w=1.19u l=0.13u ng=1 as=0.4046p ad=0.2261p ps=3.06u pd=1.57u
xp4n_1 sp cp tp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp4n_2 sp cp tp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
xp4n_3 sp cp tp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xp4x_1 vdd cpb tp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xp4x_2 vdd cpb tp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
xp4x_3 vdd cpb tp4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xp4s tp4 idac vss vss sg13_lv_nmos w=60u l=0.26u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 12 times the diode

* N path, stage 1 starved from idac
xn0n_1 dn d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ same cell as P stage 1
xn0n_2 dn d vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn0p_1 dn d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xn0p_2 dn d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xn1p_1 an d vdd vdd sg13_lv_pmos w=1.08u l=0.13u ng=1 as=0.3672p ad=0.2052p ps=2.84u pd=1.46u $ turn-on pull-up
xn1p_2 an d vdd vdd sg13_lv_pmos w=1.08u l=0.13u ng=1 as=0.3672p ad=0.2052p ps=2.84u pd=1.46u
xn1n_1 an d tn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn1n_2 an d tn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
xn1n_3 an d tn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xn1x_1 vdd dn tn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn1x_2 vdd dn tn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.19p ps=1.38u pd=1.38u
xn1x_3 vdd dn tn1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.19p ad=0.34p ps=1.38u pd=2.68u
xn1s tn1 idac vss vss sg13_lv_nmos w=60u l=0.26u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u $ 12 times the diode

* N path, reader and plain stage
xn2n_1 bn an vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ reader cell
xn2n_2 bn an vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn2p_1 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u $ reader cell
xn2p_2 bn an vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xn3n_1 cn bn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u $ reader load stage, drvp's second stage
xn3n_2 cn bn vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xn3p_1 cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xn3p_2 cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
xn3p_3 cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
xn3p_4 cn bn vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u

* N path, stage 4 starved from iref
xn5n_1 cnb cn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u $ same cell as P stage 1
xn5n_2 cnb cn vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn5p_1 cnb cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xn5p_2 cnb cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xn4p_1 sn cn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn4p_2 sn cn vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.19p ps=2.68u pd=1.38u
xn4n_1 sn cn tn4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.152p ps=2.28u pd=1.18u $ as xp1n
xn4n_2 sn cn tn4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.152p ps=1.18u pd=1.18u
xn4n_3 sn cn tn4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.272p ps=1.18u pd=2.28u
xn4x_1 vdd cnb tn4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.152p ps=2.28u pd=1.18u
xn4x_2 vdd cnb tn4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.152p ps=1.18u pd=1.18u
xn4x_3 vdd cnb tn4 vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.152p ad=0.272p ps=1.18u pd=2.28u
xn4s tn4 iref vss vss sg13_lv_nmos w=65u l=0.26u ng=13 as=13.3p ad=13.3p ps=76.2u pd=76.2u $ 832 uA at iref

* forcing
* Stage 1 nodes are pulled high and sp, sn low, which is the d = 0 state of both
* paths. Every starved node carries one forcing device and one off dummy of the
* other type, so stage 1 and stage 4 see the same load. The stage 1 forcing
* ends with bias_on, at once when EN rises. sp and sn are held until the
* bias-good delay has passed (rc1b), because after a supply ramp the starved
* pull-downs have no current yet: left to float, sp rose to 0.48 V at ff and
* drvp's reader turned the P switch on for 100 ps while the N switch was on.
xpfa ap bias_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ beats the starved pull-down
xpda ap vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy, matches xpfs
xpfs sp rc1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ holds sp low once cp is high
xpds sp vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dummy, matches xpfa
xnfa an bias_on vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as xpfa
xnda an vss vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ dummy, matches xnfs
xnfs sn rc1b vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ as xpfs
xnds sn vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ dummy, matches xnfa

* EN buffer
xe1n enb en vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ light load on the 1 kohm pin
xe1p enb en vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe2n ena enb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe2p ena enb vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bias-good delay
* About 4 ns after EN rises. iref is within 1% only at about 7 ns (dac_nol at
* tt), but from code 2 up idac settles first, so the early edges only gain
* non-overlap. After EN falls the same delay keeps the bias on until the last
* data edge has passed both paths.
xr1 ena rc1 vss rppd w=0.5u l=48u $ about 24 kohm
xc1 rc1 vss cap_cmim w=10u l=10u $ about 150 fF
xd1n rc1b rc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ small, the slow input costs little crowbar
xd1p rc1b rc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2n endl rc1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2p endl rc1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* good = ena and endl, falls with EN at once
xg1n goodb ena gm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2n gm endl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg1p goodb ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg2p goodb endl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xg3n good goodb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xg3p good goodb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* backstop delay, about 1 ns
xr2 good rc2 vss rppd w=0.5u l=19u $ about 10 kohm
xc2 rc2 vss cap_cmim w=8u l=8u $ about 100 fF
xl1n rc2b rc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl1p rc2b rc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xl2n late rc2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xl2p late rc2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* hold = not (good and late), rises with good and falls with late
xh1n hold good hm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2n hm late vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh1p hold good vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xh2p hold late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* bias on, static forcing off
* bias_on = ena or endl: on at once when EN rises, off with endl after EN falls
xs1n forced ena vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2n forced endl vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs1p sm ena vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs2p forced endl sm vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xs3n bias_on forced vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ also the dac's EN
xs3p bias_on forced vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* data delay, tapered up to the gate
* The data gate and its driver add about 315 ps at tt and 500 ps at ss_cold
* to both paths alike, with rising and falling d within 4 ps of each other
* on sharp input edges. d2c's slower rising edge (54 against 41 ps, 20 to
* 80%, at ff) shortens an isolated 1 through the gate by about 8 ps. A
* stronger pull-down in the first stage evens that out in the macro but
* parts the turn-on delays of the nol block bench by 7 ps at tt, so we keep
* the gate balanced for sharp edges. The first three stages are wider than
* the gate alone needs, so that they carry the latch clock's inputs without
* adding to the latency.
xw1n dw1 data vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw1p dw1 data vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw2n dw2 dw1 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xw2p dw2 dw1 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw3n dw3 dw2 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xw3p_1 dw3 dw2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u
xw3p_2 dw3 dw2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=0.57p ps=6.68u pd=3.38u
xw4n dd dw3 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xw4p_1 dd dw3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xw4p_2 dd dw3 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u

* latch clock
* Each half of the latch has its own clock, open only while data and dd are
* both low. shut = not (dw1 and dw3) gates the release (pass rising) and
* open = not (data or dd) the stop (pass falling). open closes one stage
* after data rises and shut two, both ahead of dd at the gate, so the latch
* output never moves while the gate passes a 1 and no 1 is cut into a runt.
* Since shut takes dw3 rather than dd, it opens as dd falls, and a two-bit
* zero run leaves about 440 ps at ss to write the release. A NOR of data and
* dd with an inverter after it left about 210 ps, too little at ss and
* ss_cold to write pass through the wiring the layout puts on it.
* The layout puts 16 to 22 fF of wiring on each of open, shut, pass and dd
* (Magic's extraction). LVS refuses plain capacitors in this netlist, so the
* clocks and the latch are sized for that wiring here instead.
xk1n shut dw1 km vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ opens the release within a stage of dw3
xk2n km dw3 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xk1p shut dw1 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
xk2p shut dw3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, shut is already high when dw3 falls
xk3n open data vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xk4n open dd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, open is already low when dd rises
xk3p om data vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ wide stack, so open swings fully at ss
xk4p_1 open dd om vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xk4p_2 open dd om vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u

* release latch, pass = not hold while its clock is open
xq1p qp hold vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u $ writes pass past the keeper within one window
xq2p_1 pass shut qp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xq2p_2 pass shut qp vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.38p ps=4.68u pd=2.38u
xq2n pass open qn vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq1n qn hold vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq3n passb pass vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq3p passb pass vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xq4p lp passb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ keeper
xq5p pass open lp vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq5n pass shut ln vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xq4n ln passb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

* data gate, d = dd and pass and late
* late forces a 1 that has lasted about 1 ns to end, as a normal edge.
xm1n gb dd m1 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm2n m1 pass m2 vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm3n m2 late vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xm1p gb dd vdd vdd sg13_lv_pmos w=3.9u l=0.13u ng=1 as=1.326p ad=1.326p ps=8.48u pd=8.48u $ sets the gate's rise against fall, 6 ps a 0.5 um
xm2p gb pass vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm3p gb late vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* d driver
* The output stage is the nol block bench's 8u/16u d driver, so stage 1 sees
* the edges it was trimmed with (20 to 80% in 30 and 28 ps at tt).
xv1n ga gb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xv1p ga gb vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xv2n gc ga vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
xv2p_1 gc ga vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xv2p_2 gc ga vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xyn_1 d gc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xyn_2 d gc vss vss sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xyp_1 d gc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
xyp_2 d gc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
xyp_3 d gc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=0.76p ad=0.76p ps=4.38u pd=4.38u
xyp_4 d gc vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=0.76p ps=8.68u pd=4.38u
.ends

