* wavbolt macro in its bench: supplies, bias, trim pins, resonator and load
* The bench sets trim_code and drives en_source.
.include ../circuits/wavbolt.spice
.include ../circuits/resonator.spice

* supplies
* VDDPA follows vdd unless a run sets vddpa (the supply rating sweeps them apart)
.param vddpa={vdd}
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
vvsspa vsspa 0 0

* 10 uA drawn out of IBIAS, with 1 Mohm across the source
iibias ibias 0 10u
ribias ibias 0 1meg

* trim bits of trim_code and the enable, each through 1 kohm
vtrim0 trim0_source 0 {vdd*(trim_code - 2*floor(trim_code/2))}
vtrim1 trim1_source 0 {vdd*(floor(trim_code/2) - 2*floor(trim_code/4))}
vtrim2 trim2_source 0 {vdd*(floor(trim_code/4) - 2*floor(trim_code/8))}
vtrim3 trim3_source 0 {vdd*(floor(trim_code/8) - 2*floor(trim_code/16))}
rtrim0 trim0 trim0_source 1k
rtrim1 trim1 trim1_source 1k
rtrim2 trim2 trim2_source 1k
rtrim3 trim3 trim3_source 1k
ren en en_source 1k

xdut inp inn en trim0 trim1 trim2 trim3 ibias sw vddpa vsspa vdd 0 wavbolt
xres sw out resonator
rload out 0 50
