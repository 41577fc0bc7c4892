* Non-overlap generator with enable forcing
.subckt nol d en iref idac sp sn vdd vss

* bias diodes
xdref iref iref vss vss sg13_lv_nmos w=8u l=0.3u ng=8
xddac idac idac vss vss sg13_lv_nmos w=8u l=0.3u ng=8
xcref iref vss cap_cmim w=10u l=10u
xcdac idac vss cap_cmim w=10u l=10u

* P path, stage 1 starved from iref
xp1p ap d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp1n ap d tp1 vss sg13_lv_nmos w=2u l=0.13u ng=2
xp1s tp1 iref vss vss sg13_lv_nmos w=14u l=0.3u ng=14
cwp ap vss 2f

* P path, reader and plain stage
xp2n bp ap vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xp2p bp ap vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xp3n cp bp vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xp3p cp bp vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* P path, stage 4 starved from idac
xp4p sp cp vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xp4n sp cp tp4 vss sg13_lv_nmos w=2u l=0.13u ng=2
xp4s tp4 idac vss vss sg13_lv_nmos w=14u l=0.3u ng=14

* N path, stage 1 starved from idac
xn1p an d vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn1n an d tn1 vss sg13_lv_nmos w=2u l=0.13u ng=2
xn1s tn1 idac vss vss sg13_lv_nmos w=14u l=0.3u ng=14
cwn an vss 2f

* N path, reader and plain stage
xn2n bn an vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xn2p bn an vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xn3n cn bn vss vss sg13_lv_nmos w=8u l=0.13u ng=4
xn3p cn bn vdd vdd sg13_lv_pmos w=16u l=0.13u ng=8

* N path, stage 4 starved from iref
xn4p sn cn vdd vdd sg13_lv_pmos w=2u l=0.13u ng=2
xn4n sn cn tn4 vss sg13_lv_nmos w=2u l=0.13u ng=2
xn4s tn4 iref vss vss sg13_lv_nmos w=14u l=0.3u ng=14

* forcing
xpfa ap en_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xpda ap vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpfs sp dis_p vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xpds sp vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnfa an en_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xnda an vss vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xnfs sn dis_n vss vss sg13_lv_nmos w=2u l=0.13u ng=1
xnds sn vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* EN buffer
xe1n enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe1p enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xe2n ena enb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xe2p ena enb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* bias-good delay
xr1 ena rc1 vss rppd w=0.5u l=10u
xc1 rc1 vss cap_cmim w=10u l=10u
xd1n rc1b rc1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd1p rc1b rc1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xd2n endl rc1b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xd2p endl rc1b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* good = ena and endl
xg1n goodb ena gm vss sg13_lv_nmos w=1u l=0.13u ng=1
xg2n gm endl vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xg1p goodb ena vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg2p goodb endl vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xg3n good goodb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xg3p good goodb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* P/N separation delay
xr2 good rc2 vss rppd w=0.5u l=19u
xc2 rc2 vss cap_cmim w=5u l=5u
xl1n rc2b rc2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl1p rc2b rc2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xl2n late rc2b vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xl2p late rc2b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* P forcing, nand(good, late)
xa1n dis_p good am vss sg13_lv_nmos w=1u l=0.13u ng=1
xa2n am late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xa1p dis_p good vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa2p dis_p late vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xa3n en_p dis_p vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xa3p en_p dis_p vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1

* N forcing, nor(good, late)
xo1n dis_n good vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo2n dis_n late vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo1p om good vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo2p dis_n late om vdd sg13_lv_pmos w=2u l=0.13u ng=1
xo3n en_n dis_n vss vss sg13_lv_nmos w=1u l=0.13u ng=1
xo3p en_n dis_n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
