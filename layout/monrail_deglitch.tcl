# monrail_deglitch floorplan (um, origin at the lower left)
#
#   y 0.6         VSS rail (metal1) under every ring and the capacitor's bottom plate
#   x 0.5-17.9    CF, cap_mim_m3_1 15.5 x 15.5, mirrored so that its bottom-plate contact
#   y 0.3-17      is on the left; the top plate (filt) leaves on metal4 at its right edge
#   x 19.5-21.9   MC at the foot, RF above it as a snake of two segments with both
#   y 0.6-42.6    heads at its foot: filt on the left, cs_out on the right
#   x 22.4-33.2   RPU1..RPU12, one array of twelve L 75 columns in one guard ring,
#   y 0.6-81.0    joined as a serpentine; RPU12 (ready_n) is the leftmost column and
#                 RPU1 (VDD) the rightmost, both ends at the foot
#
# the high-impedance nets stay at the foot of RF, between CF and the array. filt is the
# metal1 junction at x 19.35 that joins the RF head, the drain of MC and the via stack
# of the top plate, each under 2 um away. ready_n is 2.9 um of metal1 at y 1.1 from the
# lower gate contact of MC to the foot of the leftmost column. the only VDD wire is the
# stub from the rightmost column to the right edge at y 2.5, 9 um from ready_n with ten
# columns between, and 13 um from filt.
#
# the pull-up stays twelve separate devices: a snake of one L 900 body would extract as
# one resistor, which ngspice can settle at a false operating point of hundreds of volts.
# RF's segments are drawn L 34.245, so that Magic extracts the snake, bend included, at
# L 70.0.
#
# every device carries the generator's guard ring as its body tap, on VSS; RF's ring
# reaches VSS through the array's ring, the others through the rail.

source [file join [file dirname [file normalize [info script]]] wires.tcl]
proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# contact and metal1 on a resistor head that the snake generator leaves bare
proc head {x y1 y2} {
    rect viali [expr {$x - 0.095}] [expr {$y1 + 0.085}] [expr {$x + 0.095}] [expr {$y2 - 0.09}]
    rect metal1 [expr {$x - 0.125}] [expr {$y1 + 0.025}] [expr {$x + 0.125}] [expr {$y2 - 0.03}]
}

proc ring_contacts {x1 x2 y} {
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.5}]} { mcon $x $y }
}

set cells {}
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

load monrail_deglitch
box 0 0 0 0

set rail 0.6

# devices
set cap_x 9.2
set cap_y 9.0
place [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 15.5 l 15.5 m 1] $cap_x $cap_y XCF h

set clamp_x 20.7
set clamp_y [expr {$rail + 1.285}]
place [magic::gencell_makecell sky130::sky130_fd_pr__nfet_01v8_lvt w 1 l 0.5 nf 1 m 1 guard 1] $clamp_x $clamp_y XMC

set rf_segment 34.245
set filter_y [expr {$rail + 3.1 + $rf_segment / 2 + 2.2825}]
place [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l $rf_segment m 1 nx 2 snake 1 guard 1] $clamp_x $filter_y XRF
set filter_left [expr {$clamp_x - 0.415}]
set filter_right [expr {$clamp_x + 0.415}]
set head_bottom [expr {$filter_y - $rf_segment / 2 - 1.7175}]
set head_top [expr {$filter_y - $rf_segment / 2 + 0.4425}]
head $filter_left $head_bottom $head_top
head $filter_right $head_bottom $head_top

set array_x 27.8
set array_y [expr {$rail + 40.145}]
place [magic::gencell_makecell sky130::sky130_fd_pr__res_xhigh_po_0p35 w 0.35 l 75 m 1 nx 12 guard 1] $array_x $array_y XRPU
proc column {k} { global array_x; return [expr {$array_x + ($k - 5.5) * 0.83}] }
set foot_bottom [expr {$array_y - 39.55}]
set foot_top [expr {$array_y - 37.445}]
set crown_bottom [expr {$array_y + 37.445}]
set crown_top [expr {$array_y + 39.55}]

# pull-up serpentine, column k holds RPU(12 - k)
for {set k 0} {$k < 11} {incr k} {
    set left [expr {[column $k] - 0.125}]
    set right [expr {[column [expr {$k + 1}]] + 0.125}]
    if {$k % 2 == 0} {
        rect metal1 $left $crown_bottom $right $crown_top
    } else {
        rect metal1 $left $foot_bottom $right $foot_top
    }
}

# VSS
hwire metal1 $rail 0.3 33.2 0.145
ring_contacts [expr {$array_x - 5.3}] [expr {$array_x + 5.3}] $rail
mcon $clamp_x $rail
rect metal1 [expr {$clamp_x + 0.28}] [expr {$clamp_y - 0.15}] [expr {$clamp_x + 1.11}] [expr {$clamp_y + 0.15}]
mcon [expr {$clamp_x + 0.965}] $clamp_y
set link_y [expr {$filter_y - $rf_segment / 2 - 2.2825 + 1.0}]
hwire metal1 $link_y [expr {$clamp_x + 1.155}] [expr {$array_x - 5.305}] 0.145
mcon [expr {$clamp_x + 1.155}] $link_y
mcon [expr {$array_x - 5.305}] $link_y
rect metal3 0.52 0.3 17.88 1.2
for {set x 2.0} {$x < 17.0} {set x [expr {$x + 2.0}]} {
    via1 $x $rail
    via2 $x $rail
}

# filt
set junction 19.35
vwire metal1 $junction [expr {$clamp_y - 0.15}] [expr {$head_bottom + 0.9}]
rect metal1 $junction [expr {$clamp_y - 0.15}] [expr {$clamp_x - 0.28}] [expr {$clamp_y + 0.15}]
rect metal1 $junction [expr {$head_bottom + 0.6}] [expr {$filter_left + 0.125}] [expr {$head_bottom + 1.05}]
set plate_y 3.3
rect metal4 [expr {$cap_x + 8.0}] [expr {$plate_y - 0.25}] [expr {$junction + 0.25}] [expr {$plate_y + 0.25}]
via3 $junction $plate_y
via2 $junction $plate_y
via1 $junction $plate_y

# ready_n
set gate_y [expr {$clamp_y - 0.775}]
rect metal1 [expr {$clamp_x - 0.23}] [expr {$gate_y - 0.115}] [expr {[column 0] + 0.125}] [expr {$gate_y + 0.115}]
rect metal1 [expr {[column 0] - 0.125}] [expr {$gate_y - 0.115}] [expr {[column 0] + 0.125}] [expr {$foot_bottom + 0.3}]

# cs_out
set cs_top [expr {$filter_y + $rf_segment / 2 + 2.6775}]
via1 $filter_right [expr {$head_top - 0.5}]
vwire metal2 $filter_right [expr {$head_top - 0.5}] $cs_top

# VDD
hwire metal1 [expr {$foot_top - 0.8}] [column 11] 34.0

# ports
box 1.0um ${rail}um 1.0um ${rail}um
label VSS FreeSans 0.1um 0 0 0 c metal1
box 33.8um [expr {$foot_top - 0.8}]um 33.8um [expr {$foot_top - 0.8}]um
label VDD FreeSans 0.1um 0 0 0 c metal1
box ${junction}um 2.6um ${junction}um 2.6um
label filt FreeSans 0.1um 0 0 0 c metal1
box 22.1um ${gate_y}um 22.1um ${gate_y}um
label ready_n FreeSans 0.1um 0 0 0 c metal1
box ${filter_right}um ${cs_top}um ${filter_right}um ${cs_top}um
label cs_out FreeSans 0.1um 0 0 0 c metal2

select top cell
drc check
drc catchup
puts "magic drc count: [drc list count total]"
writeall force {*}$cells monrail_deglitch
gds write monrail_deglitch.gds
quit -noprompt
