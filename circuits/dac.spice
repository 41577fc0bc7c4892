* Bias mirror and non-overlap trim DAC
.subckt dac ibias en trim0 trim1 trim2 trim3 iref idac irx id2c vdd vss

* Every mirror device is built of one PMOS finger, w=0.3u l=0.3u, which carries
* 2 uA (one unit) at 10 uA IBIAS. Weights are finger counts, never m.
*
* Each branch stays one kit instance of ng unit fingers, so it gets one length
* draw where the drawn array gets one a finger. We accept that overstatement
* (an estimated 0.03 ps at code 8, against 0.4 ps for the whole DAC), because
* the threshold draw of the small units, which no split changes, is about
* twice the length draw of a branch. A single-finger array would add about 290
* instances to every run of the macro.

* pin buffers
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ light load on the 1 kohm pin
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt0n trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 $ static, minimum useful size
xt0p trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1n trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1p trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt2n trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2p trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt3n trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt3p trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* IBIAS diode
* Never switched: EN gates the outputs only, so the bias is back within a few ns.
xdiode diode ibias vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=5 $ 5 fingers for 10 uA
* The switches below all run in triode, so every mirror drain sits a switch drop
* above its output, and the unit mirrors are still on their knee there at ss.
* The replica lifts the diode drain to the reference drain, at the density of
* the reference EN switch, so iref keeps its ratio to IBIAS.
xreplica ibias vss diode vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* reference branch, 32 units
* nol's diodes hold iref about 0.2 V under idac at code 8. The reference takes
* the trim branch's series path, a bit switch replica at the bits' density, and
* its EN switch runs at twice the trim EN switch's density to take up that
* difference, so that refm sits with the bit drains at code 8.
xref refm ibias vdd vdd sg13_lv_pmos w=9.6u l=0.3u ng=32 $ 64 uA
xrefsw refs vss refm vdd sg13_lv_pmos w=11u l=0.13u ng=11 $ always on
xrefen iref enb refs vdd sg13_lv_pmos w=4u l=0.13u ng=2 $ EN switch

* trim branch
* The non-overlap goes as the difference of 1/iref and 1/idac. Bits of 15, 60,
* 76 and 152 units over a base of 18 take one large step from code 1 to 2
* through the overlap and leave a flat top from code 2, where the supply-current
* search stops, and idac runs from 0.56 to 10.0 times iref. The bits are not
* binary: equal steps of one unit stop the search 1.5 to 3 ps lower, or with
* a base small enough to land as high they starve code 0.
xbase basem ibias vdd vdd sg13_lv_pmos w=5.4u l=0.3u ng=18 $ 36 uA
xbit0 bit0 ibias vdd vdd sg13_lv_pmos w=4.5u l=0.3u ng=15 $ 30 uA
xbit1 bit1 ibias vdd vdd sg13_lv_pmos w=18u l=0.3u ng=60
xbit2 bit2 ibias vdd vdd sg13_lv_pmos w=22.8u l=0.3u ng=76
xbit3 bit3 ibias vdd vdd sg13_lv_pmos w=45.6u l=0.3u ng=152
xbasesw dacm vss basem vdd sg13_lv_pmos w=6u l=0.13u ng=6 $ always on, so the base drain sits with the bits
xsw0 dacm trimb0 bit0 vdd sg13_lv_pmos w=5u l=0.13u ng=5 $ 6 uA per um in every switch, so the drops match
xsw1 dacm trimb1 bit1 vdd sg13_lv_pmos w=20u l=0.13u ng=20
xsw2 dacm trimb2 bit2 vdd sg13_lv_pmos w=25u l=0.13u ng=25
xsw3 dacm trimb3 bit3 vdd sg13_lv_pmos w=50u l=0.13u ng=50
xdacen idac enb dacm vdd sg13_lv_pmos w=40u l=0.13u ng=20 $ wide, so dacm rises little up to 486 uA

* receiver tails, 20 uA each
xrx rxm ibias vdd vdd sg13_lv_pmos w=3u l=0.3u ng=10 $ 10 units
xrxen irx enb rxm vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ EN switch
xd2c d2cm ibias vdd vdd sg13_lv_pmos w=3u l=0.3u ng=10 $ 10 units
xd2cen id2c enb d2cm vdd sg13_lv_pmos w=2u l=0.13u ng=1 $ EN switch

* start-up aid
* After a 1 ns supply ramp the mirror gates hold IBIAS within 0.15 V of VDD,
* and with only the 10 uA bench current to pull it down SW first switched
* 22 ns after the ramp at ss_cold. A detector of eight unit fingers against a
* long NMOS holds sdet low while the mirrors carry less than 17 to 59% of
* their current (over the corners), and xstk pulls IBIAS down until then. It
* is off whenever IBIAS carries its current, also while EN is low. Below
* about 6 uA at IBIAS (ff, -40 C) it has no off state and biases the mirrors
* in bursts.
xstd sdet ibias vdd vdd sg13_lv_pmos w=2.4u l=0.3u ng=8 $ 16 uA at 10 uA IBIAS
xstl sdet vdd vss vss sg13_lv_nmos w=0.3u l=8u ng=1 $ 2.7 to 9.4 uA at half supply over the corners, under the detector's 16 uA
xstp kick sdet vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1
xstn kick sdet vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xstk ibias kick vss vss sg13_lv_nmos w=0.3u l=0.5u ng=1 $ fast enough to act within the start bench's 20 ns, weak enough to overshoot little
.ends
