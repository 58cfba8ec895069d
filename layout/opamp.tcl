# opamp layout
#
# Run from the project root:
#   magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/opamp.tcl
# Edges: inn (x) and out leave on the right edge, which abuts sc_switches, both on metal3: inn at
# the middle of the input pair (y 33.85), out beside the lower PMOS row (y 59.7). vdd (metal1), p1
# and p1b (metal3) are on the top edge; vss (metal1), nb and inp (metal3) on the bottom edge.
# Ccx fills the left end, away from inn.

drc off
locking disable
file mkdir build/layout
cellname create opamp
load opamp

# Coordinates below are in um from the lower left corner of the transistor column; Ccx lies at
# negative x, and the whole drawing is shifted right by $offset so that the cell starts near 0.
set offset 64.1
set cells [dict create]

proc say {text} {puts "opamp: $text"}

proc rect {layer x1 y1 x2 y2} {
    set x1 [expr {$x1 + $::offset}]
    set x2 [expr {$x2 + $::offset}]
    box values [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    if {$layer ne ""} {paint $layer}
}

# Place a kit device with its diffusion centred on x y
# The generator centres its cell on the bounding box, so with a gate contact on one side only the
# diffusion sits 0.18 um (pMOS) or 0.155 um (nMOS) off the cell's origin, away from the contact.
proc device {name gencell x y side args} {
    set key "$gencell $args"
    if {![dict exists $::cells $key]} {
        dict set ::cells $key [magic::gencell_makecell sky130::$gencell {*}$args]
    }
    set shift [expr {[string match *pfet* $gencell] ? 0.18 : 0.155}]
    switch $side {
        top {set y [expr {$y + $shift}]}
        bottom {set y [expr {$y - $shift}]}
    }
    box values 0 0 0 0
    getcell [dict get $::cells $key] child 0 0 parent \
        [format %.3fum [expr {$x + $::offset}]] [format %.3fum $y]
    identify $name
}

proc mos {name gencell x y w l side} {
    set contacts [dict get {top {topc 1 botc 0} bottom {topc 0 botc 1}} $side]
    device $name sky130_fd_pr__$gencell $x $y $side w $w l $l nf 1 guard 0 {*}$contacts
}

# Via stacks
# via N joins metal N and metal N+1; the kit's procedures paint the cut and the enclosures.
proc via {n x y} {
    set half [lindex {0 0.13 0.14 0.16} $n]
    rect "" [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::via${n}_draw
}

proc stack {from to x y} {
    for {set n $from} {$n < $to} {incr n} {via $n $x $y}
}

# Wires of width 0.3 (0.4 on metal3)
proc hwire {layer x1 x2 y} {
    set half [expr {$layer eq "metal3" ? 0.2 : 0.15}]
    rect $layer [expr {min($x1, $x2)}] [expr {$y - $half}] [expr {max($x1, $x2)}] [expr {$y + $half}]
}

proc vwire {layer x y1 y2} {
    set half [expr {$layer eq "metal3" ? 0.2 : 0.15}]
    rect $layer [expr {$x - $half}] [expr {min($y1, $y2)}] [expr {$x + $half}] [expr {max($y1, $y2)}]
}

# Tap strip with contacts up to metal1
proc tap {kind x1 y1 x2 y2} {
    set diff [dict get {p psd n nsd} $kind]
    set contact [dict get {p psc n nsc} $kind]
    rect $diff $x1 $y1 $x2 $y2
    set cx1 [expr {$x1 + 0.125}]
    set cy1 [expr {$y1 + 0.125}]
    set cx2 [expr {$x2 - 0.125}]
    set cy2 [expr {$y2 - 0.125}]
    rect $contact $cx1 $cy1 $cx2 $cy2
    rect li [expr {$cx1 - 0.08}] [expr {$cy1 - 0.08}] [expr {$cx2 + 0.08}] [expr {$cy2 + 0.08}]
    rect mcon $cx1 $cy1 $cx2 $cy2
    rect metal1 [expr {$x1 - 0.04}] [expr {$y1 - 0.04}] [expr {$x2 + 0.04}] [expr {$y2 + 0.04}]
}

# Source and drain strips of a single-finger device (drain on the left)
proc drain {x l} {expr {$x - $l / 2.0 - 0.145}}
proc source {x l} {expr {$x + $l / 2.0 + 0.145}}

# Metal1 column over a strip, from the strip to a rail
proc strap {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] [expr {min($y1, $y2)}] [expr {$x + 0.115}] [expr {max($y1, $y2)}]
}

# ---- rows (diffusion centres) and rails
set y_stage 6.8          ;# W=10 devices of the second stage
set y_bias 2.3           ;# W=1 devices, bottoms aligned with the second stage
set y_mirror 14.9
set y_pair_low 25.4
set y_pair_high 42.3     ;# 16.9 above: the inn contacts of both rows share one bar between them
set y_pmos_low 57.3
set y_pmos_high 65.94    ;# 8.64 above: the rows share their gate contacts
set y_vss_low 0.8
set y_vss_mid 13.0
set y_vdd_low 52.6
set y_vdd_high 70.8
set top 72.0
set right 55.6

# ---- PMOS mirror rows: 16 units W=8 L=4 on pg, dummies at both ends
say "PMOS rows"
# Each row is dummy + 8 units + dummy; the two rows together put M5 and Mt on common centroids
# (both at 4.5 in unit columns 1 to 8). Mpd and Mcp are single units in the middle columns.
set pitch_p 4.85
set rows_pmos [list \
    $y_pmos_high high {dummy out out out tail pg tail out out dummy} \
    $y_pmos_low low {dummy out out tail ncas tail out out out dummy}]
rect nwell 1.0 52.2 54.41 71.3
tap n 1.4 [expr {$y_vdd_low - 0.21}] 54.2 [expr {$y_vdd_low + 0.21}]
tap n 1.4 [expr {$y_vdd_high - 0.21}] 54.2 [expr {$y_vdd_high + 0.21}]
foreach {y row nets} $rows_pmos {
    set side [expr {$row eq "high" ? "bottom" : "top"}]
    set rail [expr {$row eq "high" ? $y_vdd_high : $y_vdd_low}]
    set i 0
    foreach net $nets {
        set x [expr {8.29 + $pitch_p * $i}]
        mos XP${row}$i pfet_01v8 $x $y 8 4 $side
        set d [drain $x 4]
        set s [source $x 4]
        strap $s $y $rail
        switch $net {
            dummy {
                strap $d $y $rail
                rect metal1 [expr {$x - 2.26}] 61.2 [expr {$x + 2.26}] 62.04
            }
            pg {rect metal1 [expr {$d - 0.115}] 61.6 [expr {$d + 0.115}] 62.04}
            out {via 1 $d [expr {$y + 2.4}]}
            tail {via 1 $d $y}
            ncas {via 1 $d [expr {$y - 2.4}]}
        }
        incr i
    }
}
# pg bar over the shared gate contacts of units 1 to 8
rect metal1 11.16 61.505 49.07 61.735
# drain tracks
hwire metal2 0.4 $right [expr {$y_pmos_low + 2.4}]
hwire metal2 0.4 45.1 [expr {$y_pmos_high + 2.4}]
hwire metal2 20.5 30.6 $y_pmos_low
hwire metal2 23.1 35.4 $y_pmos_high
hwire metal2 17.9 25.7 [expr {$y_pmos_low - 2.4}]

# ---- input pair: W=16 L=4 fingers, four a side, in the tail well
# Rows D A B B A D over D B A A B D (A on inp, drain n1; B on inn, drain d2): common centroid in
# both axes. A and B take their gate contacts on opposite sides, so that inn has one bar between
# the rows and inp one bar above and one below; the dummies take the outer side.
say "input pair"
set pitch_pair 4.85
set rows_pair [list \
    $y_pair_high {dummy A B B A dummy} \
    $y_pair_low {dummy B A A B dummy}]
rect nwell 24.3 17.22 55.15 50.6
tap n 24.6 18.0 25.02 50.0
tap n 54.5 18.0 54.92 33.2
tap n 54.5 34.5 54.92 50.0
foreach {y nets} $rows_pair {
    set high [expr {$y == $y_pair_high}]
    set y_tail [expr {$y + 4.0}]
    set y_d2 [expr {$y - 4.0}]
    set i 0
    foreach net $nets {
        set x [expr {27.69 + $pitch_pair * $i}]
        if {$net eq "dummy"} {
            set side [expr {$high ? "top" : "bottom"}]
        } elseif {($net eq "A") == $high} {
            set side top
        } else {
            set side bottom
        }
        mos XI[expr {$high ? "high" : "low"}]$i pfet_01v8_lvt $x $y 16 4 $side
        set d [drain $x 4]
        set s [source $x 4]
        via 1 $s $y_tail
        switch $net {
            dummy {
                via 1 $d $y_tail
                if {$high} {
                    rect metal1 [expr {$x - 2.26}] 50.2 [expr {$x + 2.26}] 50.735
                } else {
                    rect metal1 [expr {$x - 2.26}] 16.965 [expr {$x + 2.26}] 17.5
                }
            }
            A {via 1 $d $y}
            B {via 1 $d $y_d2}
        }
        incr i
    }
    hwire metal2 23.1 54.95 $y_tail
    hwire metal2 21.3 50.0 $y
    hwire metal2 20.4 50.0 $y_d2
    via 1 24.81 $y_tail
    via 1 54.71 $y_tail
}
# inp bars above and below, inn bar between the rows
rect metal1 30.56 50.505 49.07 50.735
rect metal1 35.41 16.965 44.22 17.195
rect metal1 30.56 33.605 $right 34.095

# ---- NMOS mirror: XM3 (diode, d2) and XM4 (n1) as two W=2 L=8 fingers each, D A B B A D
say "mirror, second stage and bias"
set pitch_mirror 8.85
tap p 1.2 [expr {$y_vss_mid - 0.21}] 54.2 [expr {$y_vss_mid + 0.21}]
set i 0
foreach net {dummy d2 n1 n1 d2 dummy} {
    set x [expr {5.69 + $pitch_mirror * $i}]
    mos XN$i nfet_01v8 $x $y_mirror 2 8 top
    set d [drain $x 8]
    set s [source $x 8]
    strap $s $y_mirror $y_vss_mid
    switch $net {
        dummy {
            strap $d $y_mirror $y_vss_mid
            rect metal1 [expr {$x - 4.26}] 15.8 [expr {$x + 4.26}] 16.29
        }
        d2 {rect metal1 [expr {$d - 0.115}] 15.8 [expr {$d + 0.115}] 16.29}
        n1 {via 1 $d $y_mirror}
    }
    incr i
}
rect metal1 10.28 16.06 45.07 16.29
hwire metal2 17.9 28.3 $y_mirror

# ---- second stage: XM6 (W=10 L=4, four fingers) and cascode XM7 (W=10 L=0.5, four fingers)
# Fingers D S D S D: XM6 drains and XM7 sources on oc, XM6 sources on vss, XM7 drains on out.
tap p 0.2 [expr {$y_vss_low - 0.21}] 54.2 [expr {$y_vss_low + 0.21}]
device XM6 sky130_fd_pr__nfet_01v8 29.225 $y_stage top w 10 l 4 nf 4 guard 0 topc 1 botc 0
device XM7 sky130_fd_pr__nfet_01v8 40.725 $y_stage top w 10 l 0.5 nf 4 guard 0 topc 1 botc 0
foreach k {-2 0 2} {via 1 [expr {29.225 + 4.29 * $k}] 9.0}
foreach k {-1 1} {strap [expr {29.225 + 4.29 * $k}] $y_stage $y_vss_low}
foreach k {-1 1} {via 1 [expr {40.725 + 0.79 * $k}] 9.0}
foreach k {-2 0 2} {via 1 [expr {40.725 + 0.79 * $k}] 4.0}
rect metal1 20.81 11.96 37.64 12.19
rect metal1 39.31 11.96 42.14 12.19
hwire metal2 20.4 41.7 9.0
hwire metal2 0.4 42.45 4.0

# ---- bias: two nb units W=1 L=2 between dummies (pg), cascode bias diode XMcb W=1 L=6 (ncas)
set i 0
foreach net {dummy pg pg dummy} {
    set x [expr {2.29 + 2.85 * $i}]
    mos XB$i nfet_01v8 $x $y_bias 1 2 top
    set d [drain $x 2]
    set s [source $x 2]
    strap $s $y_bias $y_vss_low
    switch $net {
        dummy {
            strap $d $y_bias $y_vss_low
            rect metal1 [expr {$x - 1.26}] 2.7 [expr {$x + 1.26}] 3.19
        }
        pg {via 1 $d $y_bias}
    }
    incr i
}
rect metal1 4.16 2.96 8.97 3.19
hwire metal2 3.8 17.4 $y_bias
mos XMcb nfet_01v8 46.79 $y_bias 1 6 top
strap [source 46.79 6] $y_bias $y_vss_low
rect metal1 43.53 2.7 43.9 3.19
rect metal1 53.4 0.55 53.9 13.25

# ---- p1 switch pair, XRz, XRx and Cc (left of the input pair)
# XSxn sits just below the vdd well and XSxp in it, so that nz and ncy run straight between them.
say "switches, resistors and capacitors"
mos XSxn nfet_01v8 3.5 49.0 2 0.15 top                                   ;# p1 switch, nMOS half
mos XSxp pfet_01v8_lvt 3.5 56.0 2 0.35 top                               ;# p1 switch, pMOS half
device XRz sky130_fd_pr__res_high_po_0p35 10.0 36.0 none l 4 guard 0     ;# Miller zero, ~5 kOhm
device XRx sky130_fd_pr__res_high_po_0p35 6.0 43.0 none l 6 guard 0      ;# Ccx's zero, ~7 kOhm
device XCc sky130_fd_pr__cap_mim_m3_1 9.1 24.5 none w 12.25 l 12.25     ;# 0.3 pF; 1.45 um from out's metal3 (capm.11)

# ---- Ccx: four 28.42 um MIM units in the kit's 2 x 2 array, bottom plates joined in metal3
# The array's metal3 reaches w + 2.46 from its centre; the top-plate stubs of the two columns sit
# at w/2 + 2.26 left and w/2 + 0.8 right of it and end w + 1.6 above, level with the bottom-plate
# stubs, so the bar that joins them runs 0.35 higher.
set ccx_w 28.42
set ccx_half [expr {$ccx_w + 2.46}]
set ccx_x [expr {-1.8 - $ccx_half}]
set ccx_y 35.0
set ccx_bar [expr {$ccx_y + $ccx_w + 2.175}]
device XCcx sky130_fd_pr__cap_mim_m3_1 $ccx_x $ccx_y none w $ccx_w l $ccx_w nx 2 ny 2
rect metal3 [expr {$ccx_x - $ccx_half}] [expr {$ccx_y - $ccx_half}] [expr {$ccx_x + $ccx_half}] [expr {$ccx_y + $ccx_half}]
set stubs [list [expr {$ccx_x - $ccx_w / 2 - 2.26}] [expr {$ccx_x + $ccx_w / 2 + 0.8}]]
foreach x $stubs {
    rect metal4 [expr {$x - 0.26}] [expr {$ccx_y + $ccx_w + 1.5}] [expr {$x + 0.26}] [expr {$ccx_bar + 0.225}]
}
rect metal4 [expr {[lindex $stubs 0] - 0.26}] [expr {$ccx_bar - 0.225}] 0.8 [expr {$ccx_bar + 0.225}]

# ---- nets
say "wiring"
# out: vertical at the left edge of the column, to every drain track and both capacitors
vwire metal3 0.6 4.0 [expr {$y_pmos_high + 2.4}]
stack 2 3 0.6 4.0
stack 2 3 0.6 [expr {$y_pmos_low + 2.4}]
stack 2 3 0.6 [expr {$y_pmos_high + 2.4}]
stack 3 4 0.6 $ccx_bar
stack 3 4 0.6 24.5
rect metal4 0.4 24.0 3.0 25.0
stack 2 3 54.8 [expr {$y_pmos_low + 2.4}]
rect metal3 54.6 [expr {$y_pmos_low + 2.2}] $right [expr {$y_pmos_low + 2.6}]
label out c metal3

# inn: from the bar between the pair rows to the right edge
stack 1 3 54.8 33.85
rect metal3 54.6 33.65 $right 34.05
label inn c metal3

# inp: both outer bars of the pair to the bottom edge
vwire metal3 22.4 0.0 50.62
stack 1 2 30.8 50.62
hwire metal2 22.2 30.9 50.62
stack 2 3 22.4 50.62
stack 1 2 35.6 17.08
hwire metal2 22.2 35.7 17.08
stack 2 3 22.4 17.08
rect metal3 22.2 0.0 22.6 0.5
label inp c metal3

# tail: PMOS tail tracks down to the pair's tracks and well tap
vwire metal3 23.3 [expr {$y_pair_low + 4.0}] $y_pmos_high
foreach y [list $y_pmos_low $y_pmos_high [expr {$y_pair_high + 4.0}] [expr {$y_pair_low + 4.0}]] {
    stack 2 3 23.3 $y
}

# n1: pair drains, mirror output, XM6 gate, XRz
vwire metal3 21.5 12.075 $y_pair_high
foreach y [list $y_pair_high $y_pair_low $y_mirror 39.0] {stack 2 3 21.5 $y}
stack 1 3 21.5 12.075
via 1 10.0 39.0
hwire metal2 9.8 21.7 39.0

# d2: pair drains to the mirror's gate bar
vwire metal3 20.6 16.175 [expr {$y_pair_high - 4.0}]
foreach y [list [expr {$y_pair_high - 4.0}] [expr {$y_pair_low - 4.0}]] {stack 2 3 20.6 $y}
stack 1 3 20.6 16.175

# pg: gate bar of the PMOS rows to the nb units' drains
vwire metal3 17.2 $y_bias 61.62
stack 1 3 17.2 61.62
stack 2 3 17.2 $y_bias

# ncas: XMcp's drain to XM7's gate bar and XMcb
vwire metal3 18.1 12.7 [expr {$y_pmos_low - 2.4}]
stack 2 3 18.1 [expr {$y_pmos_low - 2.4}]
stack 2 3 18.1 12.7
hwire metal2 17.9 46.94 12.7
via 1 40.725 12.2
rect metal2 40.595 12.2 40.855 12.7
via 1 46.79 3.075
vwire metal2 46.79 3.075 12.85

# nb: gate bar of the nb units to the bottom edge
stack 1 3 6.5 3.075
vwire metal3 6.5 0.0 3.075
rect "" 6.3 0.0 6.7 0.5
label nb c metal3

# nz: switch drains, XRz, Cc's bottom plate
rect metal2 3.05 33.0 3.41 56.0
via 1 [drain 3.5 0.35] 56.0
via 1 [drain 3.5 0.15] 48.6
hwire metal2 3.05 10.2 33.0
stack 1 3 10.0 33.0
rect metal3 9.8 30.5 10.2 33.0

# ncy: switch sources to XRx
via 1 [source 3.5 0.35] 56.0
via 1 [source 3.5 0.15] 49.4
hwire metal2 3.7 6.15 56.0
hwire metal2 3.6 6.15 49.4
vwire metal2 6.0 47.0 56.0
via 1 6.0 47.0

# ncx: XRx to the bottom plates of Ccx
# Run in metal1 to pass under nz's metal2 and out's metal3.
hwire metal1 -2.8 6.1 39.0
stack 1 3 -2.8 39.0

# vss up to a tap beside XSxn
tap p 1.1 47.6 1.52 49.6
stack 1 2 1.3 $y_vss_mid
vwire metal2 1.3 $y_vss_mid 48.5
via 1 1.3 48.5

# p1 and p1b: switch gates to the top edge
rect metal1 1.4 50.16 3.6 50.39
stack 1 3 1.6 50.275
vwire metal3 1.6 50.275 $top
rect metal1 2.3 57.205 3.6 57.435
stack 1 3 2.5 57.32
vwire metal3 2.5 57.32 $top
rect "" 1.4 71.5 1.8 $top
label p1 c metal3
rect "" 2.3 71.5 2.7 $top
label p1b c metal3

# vdd and vss
rect metal1 30.0 $y_vdd_high 31.0 $top
label vdd c metal1
rect metal1 30.0 0.0 31.0 $y_vss_low
label vss c metal1

# ---- write
select top cell
say "outline [expr {[box width] * 0.005}] x [expr {[box height] * 0.005}] um"
gds write build/layout/opamp.gds
cellname rename opamp opamp_placed
flatten opamp
load opamp
save build/layout/opamp.mag
say "wrote build/layout/opamp.gds and build/layout/opamp.mag"
quit -noprompt
