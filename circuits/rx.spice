* Receiver front end, 100 ohm termination and resistor-loaded pair
.subckt rx inp inn irx outp outn vdd vss

* termination
xrtermp inp tap vss rppd w=6u l=0.89u $ 50 ohm with heads
xrtermn inn tap vss rppd w=6u l=0.89u
xctap tap vss cap_cmim w=20u l=20u $ 0.6 pF, 150 ohm at 1.8 GHz

* tail bias, off with irx at zero
xmdiode irx irx vss vss sg13_lv_nmos w=1u l=0.26u ng=1
xmtail tail irx vss vss sg13_lv_nmos w=50u l=0.26u ng=10 $ 1:50, 1 mA

* input pair and loads
xminp outn inp tail vss sg13_lv_nmos w=40u l=0.13u ng=10 $ wide for tail headroom at ss_cold
xminn outp inn tail vss sg13_lv_nmos w=40u l=0.13u ng=10
xrloadn vdd outn vss rppd w=2u l=3.95u $ about 550 ohm, so the d2c pair steers fully
xrloadp vdd outp vss rppd w=2u l=3.95u
.ends
