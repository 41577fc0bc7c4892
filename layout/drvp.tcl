# wavbolt P gate pre-driver chain, written to build/gds/drvp.gds by make drvp

drc off
snap internal

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here chain.tcl]

draw_chain drvp 1 build/gds/drvp.gds
quit -noprompt
