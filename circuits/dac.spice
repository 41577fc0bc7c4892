* Bias mirror and non-overlap trim DAC
.subckt dac ibias en trim0 trim1 trim2 trim3 iref idac irx id2c vdd vss

* Fingers in one binary trim unit. A unit finger is the same 0.3u/0.3u PMOS as
* every other mirror finger (1 uA at 10 uA IBIAS). To scale the binary units
* against the 30-unit base, change this value only (3 makes them three times larger).
.param trim_unit=1

* pin buffers
xenn enb en vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xenp enb en vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt0n trimb0 trim0 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt0p trimb0 trim0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt1n trimb1 trim1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt1p trimb1 trim1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt2n trimb2 trim2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt2p trimb2 trim2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xt3n trimb3 trim3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1
xt3p trimb3 trim3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1

* IBIAS diode, 10 unit fingers
* Always on: EN switches the outputs only, so the bias is back within a few ns.
xdiode ibias ibias vdd vdd sg13_lv_pmos w=1.5u l=0.3u ng=5

* reference branch, 32 units
xref refm ibias vdd vdd sg13_lv_pmos w=9.6u l=0.3u ng=32
xrefen iref enb refm vdd sg13_lv_pmos w=2u l=0.13u ng=1

* trim branch, 30 base units
xbase dacm ibias vdd vdd sg13_lv_pmos w=9u l=0.3u ng=30

* binary units, trim3 is the MSB
xbit0 bit0 ibias vdd vdd sg13_lv_pmos w={0.3u*trim_unit} l=0.3u ng={trim_unit}
xbit1 bit1 ibias vdd vdd sg13_lv_pmos w={0.6u*trim_unit} l=0.3u ng={2*trim_unit}
xbit2 bit2 ibias vdd vdd sg13_lv_pmos w={1.2u*trim_unit} l=0.3u ng={4*trim_unit}
xbit3 bit3 ibias vdd vdd sg13_lv_pmos w={2.4u*trim_unit} l=0.3u ng={8*trim_unit}
xsw0 dacm trimb0 bit0 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw1 dacm trimb1 bit1 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw2 dacm trimb2 bit2 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xsw3 dacm trimb3 bit3 vdd sg13_lv_pmos w=1u l=0.13u ng=1
xdacen idac enb dacm vdd sg13_lv_pmos w=2u l=0.13u ng=1

* receiver tails, 20 uA each
xrx rxm ibias vdd vdd sg13_lv_pmos w=3u l=0.3u ng=10
xrxen irx enb rxm vdd sg13_lv_pmos w=2u l=0.13u ng=1
xd2c d2cm ibias vdd vdd sg13_lv_pmos w=3u l=0.3u ng=10
xd2cen id2c enb d2cm vdd sg13_lv_pmos w=2u l=0.13u ng=1
.ends
