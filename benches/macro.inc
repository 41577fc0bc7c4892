* wavbolt macro with its pins, resonator and load
* The bench supplies vdd, vddpa and vsspa, sets trim_code and drives
* en_source. The trim pins and the IBIAS bench current follow vdd, so that
* they come up with a supply ramp.
.include ../circuits/wavbolt.spice
.include ../circuits/resonator.spice

* 10 uA drawn out of IBIAS at full supply, with 1 Mohm across the source
gibias ibias 0 vdd 0 {10u/vdd}
ribias ibias 0 1meg

* trim bits of trim_code and the enable, each through 1 kohm
etrim0 trim0_source 0 vdd 0 {trim_code - 2*floor(trim_code/2)}
etrim1 trim1_source 0 vdd 0 {floor(trim_code/2) - 2*floor(trim_code/4)}
etrim2 trim2_source 0 vdd 0 {floor(trim_code/4) - 2*floor(trim_code/8)}
etrim3 trim3_source 0 vdd 0 {floor(trim_code/8) - 2*floor(trim_code/16)}
rtrim0 trim0 trim0_source 1k
rtrim1 trim1 trim1_source 1k
rtrim2 trim2 trim2_source 1k
rtrim3 trim3 trim3_source 1k
ren en en_source 1k

xdut inp inn en trim0 trim1 trim2 trim3 ibias sw vddpa vsspa vdd 0 wavbolt
.include nodeset.inc
xres sw out resonator
rload out 0 50
