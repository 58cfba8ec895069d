# sc_amp layout

drc off
locking disable

# Read the leaves as their own sign-offs judged them, and write them back unchanged
gds readonly true
foreach leaf {opamp sc_switches cap_array} {gds read build/layout/$leaf.gds}
cellname create sc_amp
load sc_amp

proc say {text} {puts "sc_amp: $text"}

proc rect {layer x1 y1 x2 y2} {
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer ne ""} {paint $layer}
}

# Vias centred on x y
# via2 keeps sc_switches' narrow metal3 pad, so that it fits between tracks 0.65 um apart.
proc via1 {x y} {
    rect "" [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    sky130::via1_draw
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

proc via3 {x y} {
    rect "" [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
    sky130::via3_draw
}

proc via4 {x y} {
    rect "" [expr {$x - 0.59}] [expr {$y - 0.59}] [expr {$x + 0.59}] [expr {$y + 0.59}]
    sky130::via4_draw
}

# ---- places
# The op-amp's inn (y 33.85) and the switches' x line face each other at one height, and
# cap_array is turned upside down so that its x trunk runs along the bottom and its pa and pb
# lines come level with the switches' pa and pb. Its own x then needs one drop, from 33.85 to
# 3.7, which runs in metal5 between the switches and the array, away from pa and pb above.
set switches_x 121.0
set switches_y 33.45
set array_left 132.3
set top 102.0
set x_y 33.85
set x_drop 130.0
set trunk_y 3.7

say "placing opamp, sc_switches and cap_array"
box values 0 0 0 0
getcell opamp child 0 0 parent 0 0
identify Xoa
getcell sc_switches child 0 0 parent [format %.3fum $switches_x] [format %.3fum $switches_y]
identify Xsw
getcell cap_array v child 0 0 parent [format %.3fum [expr {$array_left + 14.49}]] 12.3um
identify Xca

# Switch tracks, left to right, as sc_switches has them on its top edge
array set track {vbe1 0.75 p1eb 1.4 p2 2.05 p1 2.7 fb 3.35 p1b 4.0 p2b 4.65 p1e 5.3 vbe2 5.95}
foreach net [array names track] {set track($net) [expr {$switches_x + $track($net)}]}
set switches_top [expr {$switches_y + 21.7}]
set vss_column [expr {$switches_x + 0.51}]
set vdd_column [expr {$switches_x + 6.31}]

# ---- x
say "wiring x"
# Join the op-amp's inn pad to the switches' x line in metal2, on the level of both
rect m2 118.76 [expr {$x_y - 0.15}] [expr {$switches_x + 0.1}] [expr {$x_y + 0.15}]

# Leave the switches on the right, rise to metal5, drop to the trunk and enter the array
rect m2 [expr {$switches_x + 7.2}] [expr {$x_y - 0.15}] [expr {$x_drop + 0.2}] [expr {$x_y + 0.15}]
via2 $x_drop $x_y
via3 $x_drop $x_y
# Fill out the metal3 between the two cuts to its least area (met3.6)
rect m3 [expr {$x_drop - 0.3}] [expr {$x_y - 0.3}] [expr {$x_drop + 0.3}] [expr {$x_y + 0.3}]
via4 $x_drop $x_y
rect m5 [expr {$x_drop - 0.8}] [expr {$trunk_y - 0.8}] [expr {$x_drop + 0.8}] [expr {$x_y + 0.8}]
rect m5 [expr {$x_drop - 0.8}] [expr {$trunk_y - 0.8}] [expr {$array_left + 1.6}] [expr {$trunk_y + 0.8}]

# ---- plate lines, metal2
say "wiring pa and pb"
rect m2 [expr {$switches_x + 7.2}] 46.45 [expr {$array_left + 0.5}] 46.8

# Step pb up 1.65 um to the array's line, 19 um above x
rect m2 [expr {$switches_x + 7.2}] 53.0 130.9 53.3
rect m2 130.6 53.0 130.9 55.55
rect m2 130.6 55.05 [expr {$array_left + 0.5}] 55.55

# ---- output
# Take oa_out from the op-amp's right edge, 26 um above x, up to the top edge left of the switch
# tracks. fb keeps its own track, since the two are joined only at the level above.
say "wiring oa_out, supplies and clocks"
rect m3 119.5 59.5 120.4 59.9
rect m3 120.0 59.5 120.4 $top

# ---- tracks
# Run the switch tracks, vss and vdd from the switches' top edge to the top of the block
foreach net [array names track] {
    rect m3 [expr {$track($net) - 0.165}] $switches_top [expr {$track($net) + 0.165}] $top
}
rect m1 [expr {$vdd_column - 0.115}] $switches_top [expr {$vdd_column + 0.115}] $top

# ---- vss
# Tie the switches' vss column to the op-amp's bottom rail, under the switches
rect m1 118.2 0.55 [expr {$vss_column + 0.115}] 1.05
rect m1 [expr {$vss_column - 0.115}] 0.55 [expr {$vss_column + 0.115}] [expr {$switches_y + 1.2}]

# Take vss over the top to the array's ring
rect m1 [expr {$vss_column - 0.115}] $switches_top [expr {$vss_column + 0.115}] 98.5
via1 $vss_column 98.3
rect m2 [expr {$vss_column - 0.15}] 98.15 131.5 98.45
via2 131.3 98.3
rect m3 131.1 97.8 [expr {$array_left + 1.0}] 98.8

# ---- op-amp's top pins
# Join vdd, p1 and p1b of the op-amp to the switch columns, in metal2 over the op-amp
rect m1 94.1 71.5 95.1 74.25
via1 94.6 74.0
via1 $vdd_column 74.0
rect m2 94.35 73.75 [expr {$vdd_column + 0.13}] 74.25
rect m3 65.5 71.5 65.9 76.165
via2 65.7 76.0
via2 $track(p1) 76.0
rect m2 65.7 75.85 $track(p1) 76.15
rect m3 66.4 71.5 66.8 78.165
via2 66.6 78.0
via2 $track(p1b) 78.0
rect m2 66.6 77.85 $track(p1b) 78.15

# ---- ports
# Label each port on the outline, in the subcircuit's order
# The top edge holds oa_out, vdd and the switch tracks, and the bottom edge nb, vcm and vss.
set ports {}
lappend ports vdd m1 [expr {$vdd_column - 0.115}] [expr {$top - 0.5}] [expr {$vdd_column + 0.115}] $top
lappend ports vss m1 94.1 0 95.1 0.5
foreach net {vbe1 vbe2} {
    lappend ports $net m3 [expr {$track($net) - 0.165}] [expr {$top - 0.5}] [expr {$track($net) + 0.165}] $top
}
lappend ports vcm m3 86.3 0 86.7 0.5
lappend ports oa_out m3 120.0 [expr {$top - 0.5}] 120.4 $top
foreach net {fb p1 p1b p1e p1eb p2 p2b} {
    lappend ports $net m3 [expr {$track($net) - 0.165}] [expr {$top - 0.5}] [expr {$track($net) + 0.165}] $top
}
lappend ports nb m3 70.4 0 70.8 0.5
set index 1
foreach {net layer x1 y1 x2 y2} $ports {
    rect $layer $x1 $y1 $x2 $y2
    label $net c $layer
    port make $index
    incr index
}

# Label x, pa and pb too, so that benches can reach them under a planted layout fault
foreach {net layer x1 y1 x2 y2} [list \
        x m5 [expr {$x_drop - 0.8}] 10.0 [expr {$x_drop + 0.8}] 11.0 \
        pa m2 130.0 46.45 130.5 46.8 \
        pb m2 131.5 55.05 132.0 55.55] {
    rect "" $x1 $y1 $x2 $y2
    label $net c $layer
}

# ---- write
select top cell
say "outline [format %.2f [expr {[box width] * 0.005}]] x [format %.2f [expr {[box height] * 0.005}]] um"
gds write build/layout/sc_amp.gds

# Save by name from the folder, so that the cell is not named after the path
cd build/layout
save sc_amp
say "wrote build/layout/sc_amp.mag and build/layout/sc_amp.gds"
quit -noprompt
