* Series output resonator, off-chip of the macro
.subckt resonator sw out
* 15 nH at Q = 20 (900 MHz). The PDK has no inductor model, so the coil is lumped.
lseries sw coil 15n
rloss coil mid 4.24
* 2.08 pF tunes 15 nH to 900 MHz
xcap mid out cap_cmim w=37.18u l=37.18u
.ends
