# monrail_divider floorplan (um, origin at the lower left)
#
#   y 163-167  gate tracks g0..g4 (metal3)
#   y 153-161  trim switches M1 M6 M11 M16 M19 over trim columns 2..7   | drivers, pfet row y 155
#   y 147-152  tap tracks VDD t1..t5 (metal3)                           | drivers, nfet row y 150
#   y 1-145    trim array, 2 rows x 18 columns of res_xhigh_po          | fixed array, 7 rows x 19
#              W 5.73 L 66.9 in an n-well tied to VDD                   | columns of W 1.41 L 16
#   y 61-86    C1 (MIM from VDD) over the right end of the trim array   | C2 (MIM to VSS) above
#                                                                       | the vdiv heads
#
# matching
#   the 31 trim units sit in 16 active columns, two units a column joined in the middle.
#   column order (active 0..15): 4 3 4 2 4 3 4 1 0 4 3 4 2 4 3 4, mirror symmetric about the
#   centre, so bit 4 (16 units) and bits 0..3 (15 units) share one centroid (bit 0, a single
#   unit, moves it by 0.03 of a column) and the mid-scale step sees almost no linear gradient.
#   bit 3 and bit 2 are centred as well.
#   the unit under bit 0 (column 8, lower row) is a dummy.
#   dummies: one column at each end of the trim array, two units each, and one column at each
#   end of every fixed row, all shorted to the rail of their ring (VDD in the trim array, VSS in
#   the fixed array). the slots left over at the end of the bottom fixed row are dummies too.
#   fixed units run as a serpentine of 17 slots a row: t5, the fraction of the upper leg,
#   its whole units, vdiv, the whole units of the lower leg, its fraction, VSS. the lengths
#   come from cells/divider_units.py, so a retune of the lower leg needs no edit here.
#   the MIMs keep their metal3 bottom plates (VDD, VSS) towards the resistors and carry vdiv
#   on metal4 above them.

source [file join [file dirname [file normalize [info script]]] wires.tcl]
# metal1 over a guard ring side, with an mcon every 1.5 um
proc ring_side {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.065}] [expr {$y1 - 0.065}] [expr {$x2 + 0.065}] [expr {$y2 + 0.065}]
    if {$x2 - $x1 > $y2 - $y1} {
        set y [expr {($y1 + $y2) / 2.0}]
        for {set x [expr {$x1 + 0.6}]} {$x < $x2 - 0.5} {set x [expr {$x + 1.5}]} { mcon $x $y }
    } else {
        set x [expr {($x1 + $x2) / 2.0}]
        for {set y [expr {$y1 + 0.6}]} {$y < $y2 - 0.5} {set y [expr {$y + 1.5}]} { mcon $x $y }
    }
}

proc place {cell x y name {orientation ""}} {
    global cells
    if {[lsearch $cells $cell] < 0} { lappend cells $cell }
    box ${x}um ${y}um ${x}um ${y}um
    if {$orientation eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orientation child 0 0
    }
    identify $name
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

load monrail_divider
box 0 0 0 0

# devices
set cells {}
set trim_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_5p73 w 5.73 l 66.9 m 2 nx 18 guard 1 n_guard 1]
place $trim_cell 57 73 XRTRIM
set fixed_cell [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_1p41 w 1.41 l 16 m 7 nx 19 guard 1]
place $fixed_cell 135.1 73 XRFIXED

# trim array geometry
proc tx {j} { return [expr {10.425 + 6.21 * $j}] }
set trim_top 143.2375
set trim_upper_mid 74.3425
set trim_lower_mid 71.6575
set trim_bottom 2.7625

# trim ring (VDD)
ring_side 0.655 0.985 0.825 145.015
ring_side 113.175 0.985 113.345 145.015
ring_side 0.655 144.845 113.345 145.015
ring_side 0.655 0.985 113.345 1.155

# end dummy columns on the ring (VDD)
rect metal1 0.59 1.0 7.06 145.0
rect metal1 106.94 1.0 113.41 145.0

# middle joints of the trim columns
foreach j {0 1 2 3 4 5 6 7 9 10 11 12 13 14 15} {
    rect metal1 [expr {[tx $j] - 2.845}] 70.635 [expr {[tx $j] + 2.845}] 75.365
}

# trim taps up to the tap tracks: net, column, slot
set tap_y {VDD 147.0 t1 147.9 t2 148.8 t3 149.7 t4 150.6 t5 151.5}
foreach {net j} {t3 0 t3 12 t4 1 t4 15 t2 3 t1 7 VDD 8 t5 14} {
    set x [expr {[tx $j] - 1.5}]
    via1 $x $trim_top
    vwire metal2 $x $trim_top [dict get $tap_y $net]
    via2 $x [dict get $tap_y $net]
}

# bit 1 lower end (t2) and bit 0 lower end (t1) rise over the array
# t2
set x [expr {[tx 7] + 1.5}]
via1 $x $trim_bottom
vwire metal2 $x $trim_bottom 148.8
via2 $x 148.8
# t1
set x [expr {[tx 8] + 1.5}]
via1 $x $trim_upper_mid
vwire metal2 $x $trim_upper_mid 147.9
via2 $x 147.9

# spare unit under bit 0, both ends on VDD
set x [expr {[tx 8] - 1.5}]
via1 $x $trim_lower_mid
via1 $x $trim_bottom
vwire metal2 $x $trim_lower_mid $trim_bottom
rect metal1 [expr {[tx 8] - 0.5}] 0.95 [expr {[tx 8] + 0.5}] 1.8

# upper trim row, inner joints over the bodies: net, track y, columns
foreach {net y columns} {s4_4 141.2 {2 4} s3_4 141.2 {5 10} s4_12 141.2 {11 13} s4_8 140.3 {6 9}} {
    foreach j $columns {
        set x [expr {[tx $j] - 1.5}]
        via1 $x $trim_top
        vwire metal2 $x $trim_top $y
        via2 $x $y
    }
    hwire metal3 $y [expr {[tx [lindex $columns 0]] - 1.5}] [expr {[tx [lindex $columns end]] - 1.5}] 0.2
}

# lower trim row, inner joints over the bodies
foreach {net y columns} {s4_2 4.8 {0 2} s4_6 4.8 {4 6} s4_10 4.8 {9 11} s4_14 4.8 {13 15}
                         s3_2 5.7 {1 5} s3_6 5.7 {10 14} s2_2 6.6 {3 12}} {
    foreach j $columns {
        set x [expr {[tx $j] - 1.5}]
        via1 $x $trim_bottom
        vwire metal2 $x $trim_bottom $y
        via2 $x $y
    }
    hwire metal3 $y [expr {[tx [lindex $columns 0]] - 1.5}] [expr {[tx [lindex $columns end]] - 1.5}] 0.2
}

# tap tracks
# VDD
hwire metal3 147.0 [tx 2] 122.5 0.2
# t1
hwire metal3 147.9 [tx 3] [expr {[tx 8] + 1.5}] 0.2
# t2
hwire metal3 148.8 [expr {[tx 3] - 1.5}] [expr {[tx 7] + 1.5}] 0.2
# t3
hwire metal3 149.7 [expr {[tx 0] - 1.5}] [expr {[tx 12] - 1.5}] 0.2
# t4
hwire metal3 150.6 [expr {[tx 1] - 1.5}] [expr {[tx 15] - 1.5}] 0.2
# t5
hwire metal3 151.5 [tx 7] 119.98 0.2

# fixed array geometry
proc fx {i} { return [expr {118.09 + 1.89 * $i}] }
proc fy {row} { return [expr {73 + (3 - $row) * 20.68}] }
proc fcol {row position} { if {$row % 2 == 0} { return [expr {1 + $position}] } else { return [expr {17 - $position}] } }
proc fhead {row side} { if {$side eq "top"} { return [expr {[fy $row] + 9.0}] } else { return [expr {[fy $row] - 9.0}] } }
proc fjoin {row side from to} {
    set y [expr {$side eq "top" ? [fy $row] + 7.945 : [fy $row] - 10.05}]
    rect metal1 [expr {[fx [expr {min($from, $to)}]] - 0.655}] $y [expr {[fx [expr {max($from, $to)}]] + 0.655}] [expr {$y + 2.105}]
}

# fixed ring (VSS)
ring_side 116.735 0.23 116.905 145.77
ring_side 153.295 0.23 153.465 145.77
ring_side 116.735 145.6 153.465 145.77
ring_side 116.735 0.23 153.465 0.4

# end dummy columns on the ring (VSS)
rect metal1 116.67 0.3 118.745 145.7
rect metal1 151.435 0.3 153.53 145.7

# t5 into the first fixed unit
vwire metal2 [fx 1] 151.5 [fhead 0 top]
via2 [fx 1] 151.5
via1 [fx 1] [fhead 0 top]

# leg lengths in thirds of a unit, as the schematic generator has them
set generator [file join [file dirname [file normalize [info script]]] .. cells divider_units.py]
set handle [open $generator]
set generator_text [read $handle]
close $handle
regexp -line {^LOWER_THIRDS = ([0-9]+)} $generator_text -> lower_thirds
regexp -line {^STRING_THIRDS = 3 \* ([0-9]+)} $generator_text -> string_units
set upper_thirds [expr {3 * $string_units - 3 * 16 - $lower_thirds}]

# serpentine slots: slot q is row q / 17, position q % 17, and holds the nets of its top
# and bottom heads. the chain enters each row at the top of its first slot.
proc opposite {side} { return [expr {$side eq "top" ? "bottom" : "top"}] }
set slots [dict create]
set links {}
set q 0
set side top
set fresh 0

proc begin_piece {size} {
    global q side
    if {$q % 17 == 0} { set side top }
    if {$q % 17 + $size > 17} { error "a fraction of a unit would straddle two rows at slot $q" }
}

proc net_after {} {
    global fresh
    incr fresh
    return "n$fresh"
}

proc unit {in out} {
    global slots q side
    begin_piece 1
    dict set slots $q $side $in
    dict set slots $q [opposite $side] $out
    incr q
    set side [opposite $side]
}

# three units in parallel
proc third {in out} {
    global slots q side
    begin_piece 3
    for {set k 0} {$k < 3} {incr k} {
        dict set slots [expr {$q + $k}] $side $in
        dict set slots [expr {$q + $k}] [opposite $side] $out
    }
    incr q 3
    set side [opposite $side]
}

# one unit beside two in series; the single unit's far head reaches the output on metal2
proc two_thirds {in out} {
    global slots q side links
    begin_piece 3
    set middle [net_after]
    set far [opposite $side]
    dict set slots $q $side $in
    dict set slots $q $far $out
    dict set slots [expr {$q + 1}] $side $in
    dict set slots [expr {$q + 1}] $far $middle
    dict set slots [expr {$q + 2}] $far $middle
    dict set slots [expr {$q + 2}] $side $out
    lappend links [list $q $far [expr {$q + 2}] $side]
    incr q 3
}

proc fraction {thirds in out} {
    if {$thirds == 1} { third $in $out } elseif {$thirds == 2} { two_thirds $in $out }
}

# upper leg: the fraction first, then the whole units down to vdiv
set net t5
if {$upper_thirds % 3} {
    set next [net_after]
    fraction [expr {$upper_thirds % 3}] $net $next
    set net $next
}
for {set k 1} {$k <= $upper_thirds / 3} {incr k} {
    set next [expr {$k == $upper_thirds / 3 ? "vdiv" : [net_after]}]
    unit $net $next
    set net $next
}

# lower leg: the whole units from vdiv, then the fraction into VSS
for {set k 1} {$k <= $lower_thirds / 3} {incr k} {
    set next [expr {$k == $lower_thirds / 3 && $lower_thirds % 3 == 0 ? "VSS" : [net_after]}]
    unit $net $next
    set net $next
}
fraction [expr {$lower_thirds % 3}] $net VSS

# spare slots at the end of the last row, both heads on VSS
if {$q > 119} { error "the legs need $q slots, the array holds 119" }
for {} {$q < 119} {incr q} {
    dict set slots $q top VSS
    dict set slots $q bottom VSS
}

proc slot_net {row column side} {
    global slots
    if {$column == 0 || $column == 18} { return VSS }
    set position [expr {$row % 2 == 0 ? $column - 1 : 17 - $column}]
    return [dict get $slots [expr {17 * $row + $position}] $side]
}

# heads joined along each row wherever neighbours share a net, the end dummies on VSS
for {set row 0} {$row < 7} {incr row} {
    foreach side {top bottom} {
        set from 0
        for {set column 1} {$column <= 19} {incr column} {
            if {$column == 19 || [slot_net $row $column $side] ne [slot_net $row $from $side]} {
                set net [slot_net $row $from $side]
                if {$column - 1 > $from} { fjoin $row $side $from [expr {$column - 1}] }
                if {$net eq "vdiv"} {
                    set vdiv_x [expr {([fx $from] + [fx [expr {$column - 1}]]) / 2.0}]
                    set vdiv_y [fhead $row $side]
                }
                set from $column
            }
        }
    }
}

# row ends: the last unit of a row into the first of the next, on metal1 from a bottom
# head, on metal2 over the unit from a top head
for {set row 0} {$row < 6} {incr row} {
    set column [fcol $row 16]
    set arriving [slot_net [expr {$row + 1}] $column top]
    if {[slot_net $row $column bottom] eq $arriving} {
        rect metal1 [expr {[fx $column] - 0.655}] [expr {[fy [expr {$row + 1}]] + 7.945}] [expr {[fx $column] + 0.655}] [expr {[fy $row] - 7.945}]
    } elseif {[slot_net $row $column top] eq $arriving} {
        via1 [fx $column] [fhead $row top]
        vwire metal2 [fx $column] [fhead $row top] [fhead [expr {$row + 1}] top]
        via1 [fx $column] [fhead [expr {$row + 1}] top]
    } else {
        error "row $row does not end on the net that starts row [expr {$row + 1}]"
    }
}

# the far head of each single unit beside two, on metal2 along its own head row and up
# the third unit to the output
foreach link $links {
    lassign $link from from_side to to_side
    set row [expr {$from / 17}]
    set x1 [fx [fcol $row [expr {$from % 17}]]]
    set x2 [fx [fcol $row [expr {$to % 17}]]]
    via1 $x1 [fhead $row $from_side]
    hwire metal2 [fhead $row $from_side] $x1 $x2
    vwire metal2 $x2 [fhead $row $from_side] [fhead $row $to_side]
    via1 $x2 [fhead $row $to_side]
}

# tap compensation: the MIM to VSS over the fixed array just above the vdiv via stack,
# the MIM from VDD over the end of the trim array beside it; top plates on vdiv
set bottom_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 22 l 22 m 1]
set top_cap [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 13.25 l 13.25 m 1]
set cap_y [expr {$vdiv_y + 13.5}]
set bottom_cap_x 135.1
set top_cap_x 103.0
place $bottom_cap $bottom_cap_x $cap_y XC2
place $top_cap $top_cap_x $cap_y XC1 h

# vdiv: via stack from the fixed heads to metal4, up into the MIM to VSS, across to the other
via1 $vdiv_x $vdiv_y
via2 $vdiv_x $vdiv_y
via3 $vdiv_x $vdiv_y
vwire metal4 $vdiv_x $vdiv_y [expr {$cap_y - 10.0}] 0.3
hwire metal4 $cap_y [expr {$top_cap_x + 6.5}] [expr {$bottom_cap_x - 10.5}] 0.3

# VSS plate to the fixed array's end dummy column, VDD plate to the trim array's
rect metal3 [expr {$bottom_cap_x + 11.5}] [expr {$cap_y - 0.5}] 152.9 [expr {$cap_y + 0.5}]
via2 152.5 $cap_y
via1 152.5 $cap_y
rect metal3 [expr {$top_cap_x + 7.0}] [expr {$cap_y - 0.5}] 112.2 [expr {$cap_y + 0.5}]
via2 111.8 $cap_y
via1 111.8 $cap_y

# trim switches: name, finger width, fingers, centre x, centre y, gate track
set gate_y {g0 163.0 g1 163.9 g2 164.8 g3 165.7 g4 166.6}
set switches {
    M1 6 8 25.95 157.0 g0
    M6 6 4 32.16 157.0 g1
    M11 6 2 38.37 157.0 g2
    M16 3 1 44.58 158.5 g4
    M19 6 1 50.79 157.0 g3
}
set column 2
foreach {name width fingers cx cy gate} $switches {
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w $width l 0.2 nf $fingers m 1]
    place $cell $cx $cy X$name
    set left [tx $column]
    set right [tx [expr {$column + 1}]]
    set source_y [expr {$cy - $width / 4.0}]
    set drain_y [expr {$cy + $width / 4.0}]
    set strips {}
    for {set k 0} {$k <= $fingers} {incr k} { lappend strips [expr {$cx + ($k - $fingers / 2.0) * 0.49}] }

    # source strips to the left tap, drain strips to the right tap
    set last_source $left
    set first_drain $right
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [lindex $strips $k]
        if {$k % 2 == 0} {
            via1 $x $source_y
            set last_source $x
        } else {
            via1 $x $drain_y
            set first_drain [expr {min($first_drain, $x)}]
        }
    }
    hwire metal2 $source_y $left $last_source 0.2
    hwire metal2 $drain_y $first_drain $right 0.2

    # gate contacts alternate top and bottom
    set top_y [expr {$cy + $width / 2.0 + 0.32}]
    set bottom_y [expr {$cy - $width / 2.0 - 0.32}]
    if {$fingers == 1} {
        set stub_x $cx
        # the unused lower gate contact alone is under the metal1 minimum area
        rect metal1 [expr {$cx - 0.145}] [expr {$bottom_y - 0.15}] [expr {$cx + 0.145}] [expr {$bottom_y + 0.15}]
    } else {
        set edge [expr {[lindex $strips end] + 0.33}]
        set first_top [expr {$cx + (1 - ($fingers - 1) / 2.0) * 0.49}]
        set first_bottom [expr {$cx - ($fingers - 1) / 2.0 * 0.49}]
        rect metal1 [expr {$first_top - 0.145}] [expr {$top_y - 0.115}] [expr {$edge + 0.3}] [expr {$top_y + 0.115}]
        rect metal1 [expr {$first_bottom - 0.145}] [expr {$bottom_y - 0.115}] [expr {$edge + 0.3}] [expr {$bottom_y + 0.115}]
        rect metal1 $edge [expr {$bottom_y - 0.115}] [expr {$edge + 0.3}] [expr {$top_y + 0.115}]
        set stub_x $first_top
    }
    via1 $stub_x $top_y
    vwire metal2 $stub_x $top_y [dict get $gate_y $gate]
    via2 $stub_x [dict get $gate_y $gate]
    dict set gate_x $gate $stub_x

    # body ring to the VDD rail
    set ring_y [expr {$cy + $width / 2.0 + 0.83}]
    mcon $cx $ring_y
    incr column
}

# tap droppers from the switch row
# VDD, from the trim ring up to the switch rail
vwire metal2 [tx 2] 144.93 160.83
via1 [tx 2] 144.93
via2 [tx 2] 147.0
via1 [tx 2] 160.83
# t1
vwire metal2 [tx 3] 147.9 158.5
via2 [tx 3] 147.9
# t2
vwire metal2 [tx 4] 148.8 158.5
via2 [tx 4] 148.8
# t3
vwire metal2 [tx 5] 149.7 158.5
via2 [tx 5] 149.7
# t4
vwire metal2 [tx 6] 150.6 159.25
via2 [tx 6] 150.6
# t5
vwire metal2 [tx 7] 151.5 158.5
via2 [tx 7] 151.5

# VDD rail over the switch rings
hwire metal1 160.83 [tx 2] 52.0

# drivers: pfet row over nfet row, one inverter every 3.2 um
set pfet_y 155.0
set nfet_y 150.0
set drivers {
    0 M2 M3 TRIM0 trim0_n
    1 M4 M5 trim0_n g0
    2 M7 M8 TRIM1 trim1_n
    3 M9 M10 trim1_n g1
    4 M12 M13 TRIM2 trim2_n
    5 M14 M15 trim2_n g2
    6 M20 M21 TRIM3 trim3_n
    7 M22 M23 trim3_n g3
    8 M17 M18 TRIM4 g4
}
set pfet_cell [magic::gencell_makecell sky130::sky130_fd_pr__pfet_01v8 w 0.42 l 0.5 nf 1 m 1]
set nfet_cell [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8 w 0.42 l 0.5 nf 1 m 1]
foreach {k pfet nfet input output} $drivers {
    set x [expr {125.0 + 3.2 * $k}]
    place $pfet_cell $x $pfet_y X$pfet
    place $nfet_cell $x $nfet_y X$nfet

    # sources to the body rings
    rect metal1 [expr {$x - 1.11}] [expr {$pfet_y - 0.15}] [expr {$x - 0.28}] [expr {$pfet_y + 0.15}]
    rect viali [expr {$x - 1.05}] [expr {$pfet_y - 0.085}] [expr {$x - 0.88}] [expr {$pfet_y + 0.085}]
    rect metal1 [expr {$x - 1.11}] [expr {$nfet_y - 0.15}] [expr {$x - 0.28}] [expr {$nfet_y + 0.15}]
    rect viali [expr {$x - 1.05}] [expr {$nfet_y - 0.085}] [expr {$x - 0.88}] [expr {$nfet_y + 0.085}]
    mcon $x [expr {$pfet_y + 1.04}]
    mcon $x [expr {$nfet_y - 0.995}]

    # input
    rect metal1 [expr {$x - 0.15}] [expr {$nfet_y + 0.4}] [expr {$x + 0.15}] [expr {$pfet_y - 0.4}]

    # output
    rect metal1 [expr {$x + 0.28}] [expr {$pfet_y - 0.15}] [expr {$x + 1.75}] [expr {$pfet_y + 0.15}]
    rect metal1 [expr {$x + 0.28}] [expr {$nfet_y - 0.15}] [expr {$x + 1.75}] [expr {$nfet_y + 0.15}]
    rect metal1 [expr {$x + 1.45}] [expr {$nfet_y - 0.15}] [expr {$x + 1.75}] [expr {$pfet_y + 0.15}]

    if {[string match TRIM* $input]} {
        box ${x}um 152.5um ${x}um 152.5um
        label $input FreeSans 0.1um 0 0 0 c metal1
    } else {
        hwire metal1 152.5 [expr {$x - 1.6}] $x
    }
    if {[string match g* $output]} {
        set riser [expr {$x + 1.6}]
        via1 $riser $pfet_y
        vwire metal2 $riser $pfet_y [dict get $gate_y $output]
        via2 $riser [dict get $gate_y $output]
        hwire metal3 [dict get $gate_y $output] [dict get $gate_x $output] $riser 0.2
    }
}
rect nwell 123.5 [expr {$pfet_y - 1.305}] 152.0 [expr {$pfet_y + 1.305}]

# driver rails: VDD from the tap track, VSS down to the fixed ring
hwire metal1 [expr {$pfet_y + 1.04}] 122.5 152.0
vwire metal2 122.5 147.0 [expr {$pfet_y + 1.04}]
via2 122.5 147.0
via1 122.5 [expr {$pfet_y + 1.04}]
hwire metal1 [expr {$nfet_y - 0.995}] 123.8 152.0
vwire metal1 124.0 145.7 [expr {$nfet_y - 0.995}]

# ports
box 23.5um 160.83um 23.5um 160.83um
label VDD FreeSans 0.1um 0 0 0 c metal1
box 124.0um 147.0um 124.0um 147.0um
label VSS FreeSans 0.1um 0 0 0 c metal1
box ${vdiv_x}um ${vdiv_y}um ${vdiv_x}um ${vdiv_y}um
label vdiv FreeSans 0.1um 0 0 0 c metal1

select top cell
drc check
drc catchup
puts "magic drc count: [drc list count total]"
writeall force {*}$cells monrail_divider
gds write monrail_divider.gds
quit -noprompt
