# sc_switches layout

# Edges, for abutment in sc_amp (op-amp on the left, cap_array on the right):
#   left    x (metal2, along the bottom)
#   right   x (metal2, along the bottom), pa and pb (metal2)
#   top     vss (metal1), vbe1 p1eb p2 p1 fb p1b p2b p1e vbe2 (metal3), vdd (metal1), left to right
#   bottom  none
# x runs straight along the bottom on metal2, and nothing in this block crosses it (in sc_amp the
# vss column passes under it on metal1). The plate-B switches sit at
# the top, so pb stays about 14 um from x (DR-18).

units internal
snap internal
cellname create sc_switches_build
load sc_switches_build

# Convert um to Magic's internal grid of 5 nm.
proc grid {value} {
    return [expr {round($value * 200)}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    paint $layer
}

# Paint via1 with its metal1 overhang along y and metal2 along x.
proc via1 {x y} {
    rect m1 [expr {$x - 0.13}] [expr {$y - 0.16}] [expr {$x + 0.13}] [expr {$y + 0.16}]
    rect m2 [expr {$x - 0.16}] [expr {$y - 0.13}] [expr {$x + 0.16}] [expr {$y + 0.13}]
    rect via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

proc via2 {x y} {
    rect m2 [expr {$x - 0.185}] [expr {$y - 0.14}] [expr {$x + 0.185}] [expr {$y + 0.14}]
    rect m3 [expr {$x - 0.165}] [expr {$y - 0.165}] [expr {$x + 0.165}] [expr {$y + 0.165}]
    rect via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Horizontal metal2 line, 0.3 um, centred on y.
proc hline {y x1 x2} {
    rect m2 $x1 [expr {$y - 0.15}] $x2 [expr {$y + 0.15}]
}

# Place one kit device by its channel: centre x, diffusion top.
# The generator centres its cell on the poly. With the gate contact on top only, the poly runs
# 0.44 um (nfet) or 0.485 um (pfet) past the diffusion at the top and 0.13 um at the bottom, so
# the channel's centre lies 0.155 um or 0.18 um below the cell's origin.
proc device {name type x top w l args} {
    if {[string match *nfet* $type]} {set shift 0.155} else {set shift 0.18}
    set cell [magic::gencell_makecell sky130::$type w $w l $l guard 0 botc 0 {*}$args]
    set y [expr {$top - $w / 2.0 + $shift}]
    box values [grid $x] [grid $y] [grid $x] [grid $y]
    getcell $cell child 0 0 parent [grid $x] [grid $y]
    identify $name
}

# Lift a gate contact on metal1 to its via1 at y.
proc riser {type x top y} {
    if {[string match *nfet* $type]} {
        rect m1 [expr {$x - 0.145}] [expr {$top + 0.16}] [expr {$x + 0.145}] [expr {$y + 0.16}]
    } else {
        rect m1 [expr {$x - 0.155}] [expr {$top + 0.205}] [expr {$x + 0.155}] [expr {$y + 0.16}]
    }
    via1 $x $y
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8_lvt
set width 7.3
set height 21.7

# Columns: a source or drain strip lies 0.22 um (nfet) or 0.32 um (pfet) off the gate
set nfet_x 2.4
set nfet_left_x 1.4
set pfet_x 4.0
set pfet_right_x 5.3
set pfet_pair_x 4.6
set pa_bar {6.95 9.65 7.3 13.35}
set pb_bar {6.95 15.25 7.3 19.95}

# Metal3 tracks to the top edge, 0.65 um apart
array set track {vbe1 0.75 p1eb 1.4 p2 2.05 p1 2.7 fb 3.35 p1b 4.0 p2b 4.65 p1e 5.3 vbe2 5.95}
set track_bottom {}

# ---- Sfb with its half-size dummies: fb strips face each other, x strips face out and down.
# The source and drain strips of Sfb's two transistors alone give about 1.1 fF from x to fb.
set top 5.0
device XSfbn $nfet $nfet_x $top 4 0.15
device XDfbn $nfet $nfet_left_x $top 2 0.15
device XSfbp $pfet $pfet_x $top 4 0.35
device XDfbp $pfet $pfet_right_x $top 2 0.35

# Drop every x strip to the x line
foreach {x w} [list [expr {$nfet_left_x - 0.22}] 2 [expr {$nfet_left_x + 0.22}] 2 \
        [expr {$nfet_x - 0.22}] 4 [expr {$pfet_x + 0.32}] 4 \
        [expr {$pfet_right_x - 0.32}] 2 [expr {$pfet_right_x + 0.32}] 2] {
    rect m1 [expr {$x - 0.115}] 0.25 [expr {$x + 0.115}] [expr {$top - $w + 0.1}]
    via1 $x 0.4
}
hline 0.4 0 $width

# Join fb across the column gap, near the top of the channel and so far from x
hline 4.6 [expr {$nfet_x + 0.09}] [expr {$pfet_x - 0.19}]
via1 [expr {$nfet_x + 0.22}] 4.6
via1 [expr {$pfet_x - 0.32}] 4.6
via2 $track(fb) 4.6
lappend track_bottom fb 4.6

# Join the gates above the switch: p1eb to Dfbn and Sfbp, p1e to Sfbn and Dfbp
riser nfet $nfet_left_x $top 5.6
riser pfet $pfet_x $top 5.6
hline 5.6 [expr {$nfet_left_x - 0.13}] [expr {$pfet_x + 0.13}]
via2 $track(p1eb) 5.6
riser nfet $nfet_x $top 6.05
riser pfet $pfet_right_x $top 6.05
hline 6.05 [expr {$nfet_x - 0.13}] [expr {$pfet_right_x + 0.13}]
via2 $track(p1e) 6.05
lappend track_bottom p1eb 5.6 p1e 6.05

# ---- SA2: two nfets of W=4 (the generator alternates gate contacts on a two-finger nfet this
# short), and one two-finger pfet
set top 10.5
device XSA2na $nfet $nfet_left_x $top 4 0.15
device XSA2nb $nfet $nfet_x $top 4 0.15
device XSA2p $pfet $pfet_pair_x $top 4 0.35 nf 2

# Join vbe2 (outer strips) and pa (inner strips)
hline 7.2 [expr {$nfet_left_x - 0.35}] [expr {$track(vbe2) + 0.19}]
foreach x [list [expr {$nfet_left_x - 0.22}] [expr {$nfet_x + 0.22}] [expr {$pfet_pair_x - 0.68}] \
        [expr {$pfet_pair_x + 0.68}]] {
    via1 $x 7.2
}
via2 $track(vbe2) 7.2
hline 9.8 [expr {$nfet_left_x + 0.09}] $width
foreach x [list [expr {$nfet_left_x + 0.22}] [expr {$nfet_x - 0.22}] $pfet_pair_x] {
    via1 $x 9.8
}
lappend track_bottom vbe2 7.2

# Tie each pair of gate contacts with a metal1 bar
rect m1 [expr {$nfet_left_x - 0.145}] [expr {$top + 0.16}] \
    [expr {$nfet_x + 0.145}] [expr {$top + 0.39}]
rect m1 [expr {$pfet_pair_x - 0.475}] [expr {$top + 0.205}] \
    [expr {$pfet_pair_x + 0.475}] [expr {$top + 0.435}]
riser nfet $track(p2) $top 11.1
via2 $track(p2) 11.1
riser pfet $track(p2b) $top 11.1
via2 $track(p2b) 11.1
lappend track_bottom p2 11.1 p2b 11.1

# ---- SA1, SB1, SB2: one transmission gate a row
# name  nfet_w pfet_w top  left_net right_net left_y right_y gate_y nfet_gate pfet_gate
foreach {name nfet_w pfet_w top left right left_y right_y gate_y nfet_gate pfet_gate} {
    SA1 2 2 13.6 vbe1 pa 12.0 13.2 14.2 p1 p1b
    SB1 1 1 15.6 vbe1 pb 14.8 15.4 16.2 p1 p1b
    SB2 1 4 20.6 pb fb 19.8 20.4 21.2 p2 p2b
} {
    device X${name}n $nfet $nfet_x $top $nfet_w 0.15
    device X${name}p $pfet $pfet_x $top $pfet_w 0.35

    # Join the left strips, then the right strips
    foreach net [list $left $right] y [list $left_y $right_y] side {-1 1} {
        set strip_n [expr {$nfet_x + $side * 0.22}]
        set strip_p [expr {$pfet_x + $side * 0.32}]
        via1 $strip_n $y
        via1 $strip_p $y
        switch $net {
            pa - pb {hline $y [expr {$strip_n - 0.13}] $width}
            vbe1 {
                hline $y [expr {$track(vbe1) - 0.185}] [expr {$strip_p + 0.13}]
                via2 $track(vbe1) $y
                lappend track_bottom vbe1 $y
            }
            fb {
                hline $y [expr {$strip_n - 0.13}] [expr {$strip_p + 0.13}]
                via2 $track(fb) $y
            }
        }
    }

    # Take each gate to its track
    foreach type {nfet pfet} x [list $nfet_x $pfet_x] gate [list $nfet_gate $pfet_gate] {
        riser $type $x $top $gate_y
        hline $gate_y [expr {min($x, $track($gate)) - 0.16}] [expr {max($x, $track($gate)) + 0.16}]
        via2 $track($gate) $gate_y
        lappend track_bottom $gate $gate_y
    }
}

# Join the two pieces of pa and of pb on the right edge
rect m2 {*}$pa_bar
rect m2 {*}$pb_bar

# Run each track from its lowest via to the top edge
foreach {net y} $track_bottom {
    if {![info exists lowest($net)] || $y < $lowest($net)} {set lowest($net) $y}
}
foreach net [array names track] {
    set x $track($net)
    rect m3 [expr {$x - 0.165}] [expr {$lowest($net) - 0.165}] [expr {$x + 0.165}] $height
}

# ---- substrate tap (vss) on the left, nwell and its tap (vdd) on the right
rect psd 0.3 1.0 0.72 21.2
rect psc 0.425 1.12 0.595 21.08
rect li 0.425 1.04 0.595 21.16
rect mcon 0.425 1.12 0.595 21.08
rect m1 0.395 1.06 0.625 $height
rect nwell 3.355 0.6 6.7 21.3
rect nsd 6.1 1.0 6.52 21.0
rect nsc 6.225 1.12 6.395 20.88
rect li 6.225 1.04 6.395 20.96
rect mcon 6.225 1.12 6.395 20.88
rect m1 6.195 1.06 6.425 $height

# ---- Flatten, label the ports in the subcircuit's order, and write
flatten sc_switches
load sc_switches
cellname delete sc_switches_build

set ports {}
lappend ports vdd m1 6.195 21.3 6.425 $height
lappend ports vss m1 0.395 21.3 0.625 $height
lappend ports x m2 0 0.25 $width 0.55
lappend ports fb m3 [expr {$track(fb) - 0.165}] 21.3 [expr {$track(fb) + 0.165}] $height
lappend ports pa m2 {*}$pa_bar
lappend ports pb m2 {*}$pb_bar
foreach net {vbe1 vbe2 p1 p1b p1e p1eb p2 p2b} {
    lappend ports $net m3 [expr {$track($net) - 0.165}] 21.3 [expr {$track($net) + 0.165}] $height
}
set index 1
foreach {net layer x1 y1 x2 y2} $ports {
    box values [grid $x1] [grid $y1] [grid $x2] [grid $y2]
    label $net c $layer
    port make $index
    incr index
}

file mkdir build/layout
cd build/layout
save sc_switches
gds write sc_switches.gds
puts "sc_switches: $width x $height um written to build/layout"
quit -noprompt
