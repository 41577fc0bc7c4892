* wavbolt macro in its bench at a steady supply
* The bench sets trim_code and drives en_source.
.include macro.inc

* supplies
* VDDPA follows vdd unless a run sets vddpa (the supply rating sweeps them apart)
.param vddpa={vdd}
vvdd vdd 0 {vdd}
vvddpa vddpa 0 {vddpa}
vvsspa vsspa 0 0
