# drvp and drvn side by side for doc/drivers_layout.png, written to build/gds/drivers_picture.gds

drc off
snap internal

set here [file dirname [info script]]
source [file join $here draw.tcl]
source [file join $here chain.tcl]

lassign [draw_chain drvp 1 ""] width height
draw_chain drvn -1 ""

# drvn to the right, moved up by its height so that both share one row
load drivers_picture
box 0 0 0 0
getcell drvp child 0 0 parent 0 0
getcell drvn child 0 0 parent [grid [expr {$width + 3.0}]]um ${height}um
select top cell
gds write build/gds/drivers_picture.gds
puts "drivers_picture: wrote build/gds/drivers_picture.gds"
quit -noprompt
