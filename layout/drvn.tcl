# wavbolt N gate pre-driver chain, written to build/gds/drvn.gds by make drvn

drc off
snap internal

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here chain.tcl]

draw_chain drvn -1 build/gds/drvn.gds
quit -noprompt
