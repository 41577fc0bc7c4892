* Differential to CMOS converter for d
.subckt d2c inp inn ibn d vdd vss

* tail bias
xmdiode ibn ibn vss vss sg13_lv_nmos w=1u l=0.26u ng=1
xmtail tail ibn vss vss sg13_lv_nmos w=40u l=0.26u ng=8 $ 1:40, 800 uA

* input pair on pmos diode loads
xminp loadp inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 $ switches fully on the rx swing
xminn loadn inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8
xmloadp loadp loadp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmloadn loadn loadn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4

* rail-to-rail output node
xmsource amp loadp vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4 $ 1:1 source
xmcopy sink loadn vdd vdd sg13_lv_pmos w=8u l=0.13u ng=4
xmsinkdiode sink sink vss vss sg13_lv_nmos w=5u l=0.13u ng=2
* The sink mirror gain is 1.2 rather than 1 because the falling edge passes
* one mirror more than the rising edge. This balances the two d delays.
xmsink amp sink vss vss sg13_lv_nmos w=6u l=0.13u ng=3

* output buffer
xmn1 ampb amp vss vss sg13_lv_nmos w=2u l=0.13u ng=2
xmp1 ampb amp vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2
xmn2 d ampb vss vss sg13_lv_nmos w=6u l=0.13u ng=4 $ drives two reader inputs and wire
xmp2 d ampb vdd vdd sg13_lv_pmos w=12u l=0.13u ng=6
.ends
