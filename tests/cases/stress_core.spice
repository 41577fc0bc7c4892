* two subcircuits, one with kit MOS devices
.subckt other a b
xo a b a b sg13_lv_nmos w=1u l=0.13u
.ends
.subckt core in out high low
rs in gate 10
xup out gate high high sg13_lv_pmos w=2u l=0.13u ng=2
xdown out gate low low sg13_lv_nmos w=1u l=0.13u
xcap out low cap_cmim w=5u l=5u
.ends
