# cap_array layout
#
# magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/cap_array.tcl
# (from the project root)

drc off
locking disable
file mkdir build/layout

# Unit pitch
# The kit's unit is 8.86 x 7.4 um in metal3 (plate plus its contact strip on the right);
# 1.2 um between plates is the bottom-plate spacing that capm.2b asks for.
set pitch_x 10.06
set pitch_y 8.6
set plate_half_x 4.43
set plate_half_y 3.7
set top_centre_x -0.73
set strip_x 3.3

proc rect {x1 y1 x2 y2} {
    box values ${x1}um ${y1}um ${x2}um ${y2}um
}

proc centre_x {c} { return [expr {$c * $::pitch_x}] }
proc centre_y {r} { return [expr {-$r * $::pitch_y}] }

# Read the map
# Every unit's place and plates come from the instance names and nets of spice/cap_array.spice,
# so the drawing follows the schematic when N1 changes.
set top_net [dict create]
set bottom_net [dict create]
set netlist [open spice/cap_array.spice]
foreach line [split [read $netlist] "\n"] {
    if {[regexp {^XC[12DR]_r(m?[0-9]+)c(m?[0-9]+)\s+(\S+)\s+(\S+)} $line -> r c top bottom]} {
        set key [string map {m -} $r],[string map {m -} $c]
        dict set top_net $key $top
        dict set bottom_net $key $bottom
    }
}
close $netlist
set rows {}
set cols {}
foreach key [dict keys $bottom_net] {
    lassign [split $key ,] r c
    lappend rows $r
    lappend cols $c
}
set rows [lsort -integer -unique $rows]
set cols [lsort -integer -unique $cols]
puts "cap_array: [dict size $bottom_net] units, rows [lindex $rows 0]..[lindex $rows end], columns [lindex $cols 0]..[lindex $cols end]"

# Make the unit
set unit [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 7 l 7 nx 1 ny 1]
cellname create cap_array
load cap_array

# Place the units
dict for {key net} $bottom_net {
    lassign [split $key ,] r c
    set x [centre_x $c]
    set y [centre_y $r]
    rect $x $y $x $y
    getcell $unit child 0 0
}

# Tie dummy top plates
# A dummy's top plate is strapped to its own bottom-plate contact strip in metal4.
dict for {key net} $top_net {
    if {$net ne "vss"} continue
    lassign [split $key ,] r c
    set x [centre_x $c]
    set y [centre_y $r]
    rect [expr {$x + 2.4}] [expr {$y - 1.0}] [expr {$x + 4.1}] [expr {$y + 1.0}]
    paint metal4
}

# Join like plates
# Neighbours on the same bottom plate are bridged in metal3 within the rows and columns of the
# plates, so that no bridge comes nearer to another plate than the plates do (1.2 um). Vertical
# bridges sit right of the metal5 column above, to keep x off the plate B bridges.
dict for {key net} $bottom_net {
    lassign [split $key ,] r c
    set x [centre_x $c]
    set y [centre_y $r]
    set right "$r,[expr {$c + 1}]"
    if {[dict exists $bottom_net $right] && [dict get $bottom_net $right] eq $net} {
        rect [expr {$x + $plate_half_x - 0.1}] [expr {$y - 1.0}] \
            [expr {$x + $pitch_x - $plate_half_x + 0.1}] [expr {$y + 1.0}]
        paint metal3
    }
    set below "[expr {$r + 1}],$c"
    if {[dict exists $bottom_net $below] && [dict get $bottom_net $below] eq $net} {
        rect [expr {$x + 1.2}] [expr {$y - $pitch_y + $plate_half_y - 0.1}] \
            [expr {$x + 3.2}] [expr {$y - $plate_half_y + 0.1}]
        paint metal3
    }
}

# Reach every x plate
# Each unit on x takes one via4 at the centre of its top plate, under a metal5 line that runs
# down its column from the trunk over the top ring. The trunk ends in the x port at the top of
# the left edge, the edge that abuts sc_switches. The vias are only listed here and are painted
# after the flatten (below).
set ring_top [lindex $rows 0]
set trunk_y [centre_y $ring_top]
set left_edge [expr {[centre_x [lindex $cols 0]] - $plate_half_x}]
set last_x 0
set x_vias {}
foreach c $cols {
    set lowest ""
    foreach r $rows {
        if {[dict exists $top_net $r,$c] && [dict get $top_net $r,$c] eq "x"} {
            set lowest $r
            lappend x_vias [expr {[centre_x $c] + $top_centre_x}] [centre_y $r]
        }
    }
    if {$lowest eq ""} continue
    set x [expr {[centre_x $c] + $top_centre_x}]
    rect [expr {$x - 0.8}] [expr {[centre_y $lowest] - 0.8}] [expr {$x + 0.8}] [expr {$trunk_y + 0.8}]
    paint metal5
    set last_x [expr {$x + 0.8}]
}
rect $left_edge [expr {$trunk_y - 0.8}] $last_x [expr {$trunk_y + 0.8}]
paint metal5
rect $left_edge [expr {$trunk_y - 0.8}] [expr {$left_edge + 1.6}] [expr {$trunk_y + 0.8}]
label x c metal5

# Bring out a plate line
# The line leaves the plate's contact side through via2 and runs in metal2 to the left edge,
# under the plates of its row and the ring, which shield it from x above.
proc plate_port {name r c} {
    set x [expr {[centre_x $c] + $::strip_x}]
    set y [centre_y $r]
    rect [expr {$x - 0.14}] [expr {$y - 0.34}] [expr {$x + 0.14}] [expr {$y + 0.34}]
    sky130::via2_draw
    rect $::left_edge [expr {$y - 0.25}] [expr {$x + 0.14}] [expr {$y + 0.25}]
    paint metal2
    rect $::left_edge [expr {$y - 0.25}] [expr {$::left_edge + 0.5}] [expr {$y + 0.25}]
    label $name c metal2
}

# Find the leftmost unit of each plate in the middle rows
set middle [lindex $rows [expr {[llength $rows] / 2}]]
foreach {name r} [list pa [expr {$middle - 1}] pb $middle] {
    foreach c $cols {
        if {[dict get $bottom_net $r,$c] eq $name} break
    }
    puts "cap_array: $name leaves from row $r, column $c"
    plate_port $name $r $c
}

# Tie the substrate
# One tap stack under each corner bridge of the ring makes the substrate node vss.
proc substrate_tap {x y} {
    rect [expr {$x - 0.085}] [expr {$y - 0.9}] [expr {$x + 0.085}] [expr {$y - 0.5}]
    sky130::subconn_draw
    rect [expr {$x - 0.17}] [expr {$y - 0.9}] [expr {$x + 0.17}] [expr {$y - 0.1}]
    paint li
    rect [expr {$x - 0.085}] [expr {$y - 0.335}] [expr {$x + 0.085}] [expr {$y - 0.165}]
    sky130::mcon_draw
    rect [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
    rect [expr {$x - 0.2}] [expr {$y - 0.4}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    paint metal1
    rect [expr {$x - 0.14}] [expr {$y + 0.4}] [expr {$x + 0.14}] [expr {$y + 0.68}]
    sky130::via2_draw
    rect [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.73}]
    paint metal2
}
set first_col [lindex $cols 0]
set last_col [lindex $cols end]
foreach r [list [lindex $rows 0] [lindex $rows end]] {
    foreach c [list $first_col [expr {$last_col - 1}]] {
        substrate_tap [expr {[centre_x $c] + $pitch_x / 2.0}] [centre_y $r]
    }
}

# Label vss on the ring's bottom left unit
set bottom_y [centre_y [lindex $rows end]]
rect $left_edge [expr {$bottom_y - 0.5}] [expr {$left_edge + 1.0}] [expr {$bottom_y + 0.5}]
label vss c metal3

# Flatten the array
cellname rename cap_array cap_array_placed
flatten cap_array
load cap_array

# Paint the x vias on the flat array
# Magic keeps a MIM contact (mimcc) and a via4 on one plane, and a flatten lays the unit's
# mimcc over any via4 painted above it, which erases the via4 and leaves every x plate open.
# Painted last, each via4 takes the place of the mimcc under it, so the .mag and the GDS,
# both written from this one flat cell, hold the same drawing.
foreach {x y} $x_vias {
    rect [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    paint via4
}
puts "cap_array: [expr {[llength $x_vias] / 2}] x vias"

# Write the layout
select top cell
lassign [box values] x1 y1 x2 y2
puts "cap_array: outline [expr {($x2 - $x1) / 200.0}] x [expr {($y2 - $y1) / 200.0}] um"
gds write build/layout/cap_array.gds
save build/layout/cap_array.mag
puts "cap_array: wrote build/layout/cap_array.gds and build/layout/cap_array.mag"
quit -noprompt
