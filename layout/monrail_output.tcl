# monrail_output floorplan (um, origin at the lower left)
#
#   y 10.26    VDD rail (metal1) on the tops of the pfet rings
#   y 6.1-10.3 pfet row in one n-well: M1 M2 | M7 M3, C1 over M1 and M2
#   y 3.7-5.3  tracks nmid sout pmid (metal3)
#   y 0.5-3.1  nfet row: M5 M4 | M8 M6 | M9
#   y 0.5      VSS rail (metal1) on the bottoms of the nfet rings
#
# the columns pair the devices that share a gate: filt drives M1 M2 over M5 M4 on the
# left, sout drives M7 M3 over M8 M6 on the right. each pair of columns has its gates
# joined on metal1 along the inner edges of both rows and one metal1 link between the
# rows (filt at x 0.7, sout at x 10.8). M9, the low-VT pull-down, stands alone in a fifth
# column and takes sout from the end of the sout track.
#
# filt comes through the 0.65 MOhm filter resistor, so its whole net is that metal1
# link and the two gate lines, about 16 um, at the left edge of the cell. the nearest
# VDD metal is the source tap of M1, 1.1 um above the upper gate line; the VDD drain of
# M6 and the VSS drain of M3 leave at the right end, past the sout column.
#
# RST_N joins the drains of M7 and M8 on one metal2 column at x 9.7, and runs on metal4
# at y 7.6 to the drain of M9 and to the top plate of C1. C1 keeps its bottom plate (VSS,
# metal3) under the top plate, so filt below it sees VSS and not RST_N; the plate reaches
# the rail down the left edge.
#
# every device carries the generator's guard ring as its body tap: VDD for the pfet row,
# VSS for the nfet row. sources reach their own ring on metal1, the rings reach the rails
# through mcons.

source [file join [file dirname [file normalize [info script]]] wires.tcl]
proc riser {x y track} {
    via1 $x $y
    vwire metal2 $x $y $track
    via2 $x $track
}

proc via3 {x y} {
    rect metal3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect metal4 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    rect via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

proc track {y x1 x2} {
    hwire metal3 $y $x1 $x2
}

# a source strip on metal1 sideways to an mcon on its own ring
proc tap {strip ring y} {
    rect metal1 [expr {min($strip, $ring) - 0.145}] [expr {$y - 0.15}] [expr {max($strip, $ring) + 0.145}] [expr {$y + 0.15}]
    mcon $ring $y
}

set cells {}
proc device {model w l cx cy name} {
    global cells
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf 1 m 1 guard 1]
    if {[lsearch $cells $cell] < 0} { lappend cells $cell }
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cell child 0 0
    identify $name
}

load monrail_output
box 0 0 0 0

# rails, rows and tracks, y in um
set vss 0.5
set vdd 10.26
set n_row [expr {$vss + 1.285}]
set m6_row [expr {$vss + 0.995}]
set p_bottom 6.1
set p_row [expr {$p_bottom + 1.83}]
set m3_row [expr {$p_bottom + 2.08}]
set nmid_y 3.7
set sout_y 4.5
set pmid_y 5.3
set p_gate [expr {$p_bottom + 0.595}]
set n_gate [expr {$n_row + 0.66}]

# columns and links, x in um
set x1 2.5
set x2 6.13
set x3 9.385
set x4 12.34
set filt_x 0.685
set sout_x 10.825
set vss_x 14.055
set x5 15.7
set cap_x 2.8
set cap_y 8.8
set rst_y 7.6

# devices
device pfet_01v8_lvt 2 1 $x1 $p_row XM1
device pfet_01v8_lvt 2 1 $x2 $p_row XM2
device pfet_01v8 2 0.25 $x3 $p_row XM7
device pfet_01v8 2.5 0.25 $x4 $m3_row XM3
device nfet_01v8 1 0.25 $x1 $n_row XM5
device nfet_01v8 1 0.25 $x2 $n_row XM4
device nfet_01v8 1 0.25 $x3 $n_row XM8
device nfet_01v8 0.42 0.4 $x4 $m6_row XM6
device nfet_01v8_lvt 1 0.5 $x5 $n_row XM9
set cap_cell [magic::gencell_makecell sky130::sky130_fd_pr__cap_mim_m3_1 w 3.7 l 3.7 m 1]
lappend cells $cap_cell
box ${cap_x}um ${cap_y}um ${cap_x}um ${cap_y}um
getcell $cap_cell h child 0 0
identify XC1

# the spare gate contacts of the short devices alone are under the metal1 minimum area
foreach {x y} [list $x3 [expr {$p_row + 1.235}] $x4 [expr {$m3_row + 1.485}] \
                    $x1 [expr {$n_row - 0.89}] $x2 [expr {$n_row - 0.89}] $x3 [expr {$n_row - 0.89}] \
                    $x4 [expr {$m6_row - 0.6}]] {
    rect metal1 [expr {$x - 0.25}] $y [expr {$x + 0.25}] [expr {$y + 0.2}]
}
rect nwell [expr {$x1 - 1.48}] [expr {$p_bottom - 0.265}] [expr {$x4 + 1.105}] [expr {$vdd + 0.265}]

# VDD
hwire metal1 $vdd 0.3 [expr {$x4 + 0.9}] 0.145
foreach x [list $x1 $x2 $x3] {
    mcon $x [expr {$p_row + 1.83}]
    rect metal1 [expr {$x - 0.145}] [expr {$p_row + 1.685}] [expr {$x + 0.145}] $vdd
}
mcon [expr {$x4 - 0.4}] $vdd
mcon [expr {$x4 + 0.4}] $vdd
tap [expr {$x1 - 0.645}] [expr {$x1 - 1.215}] $p_row
tap [expr {$x3 - 0.27}] [expr {$x3 - 0.84}] $p_row
# M6 drain up to the bottom of M3's ring
rect metal1 [expr {$x4 + 0.23}] [expr {$m6_row - 0.15}] [expr {$x4 + 0.75}] [expr {$m6_row + 0.15}]
vwire metal1 [expr {$x4 + 0.6}] $m6_row $p_bottom
mcon [expr {$x4 + 0.6}] $p_bottom

# VSS
hwire metal1 $vss 0.3 [expr {$x5 + 0.6}] 0.145
foreach x [list $x1 $x2 $x3 $x4 $x5] {
    mcon [expr {$x - 0.4}] $vss
    mcon [expr {$x + 0.4}] $vss
}
tap [expr {$x1 - 0.27}] [expr {$x1 - 0.84}] $n_row
tap [expr {$x3 - 0.27}] [expr {$x3 - 0.84}] $n_row
tap [expr {$x5 + 0.395}] [expr {$x5 + 0.965}] $n_row
# C1 bottom plate down the left edge to the rail
rect metal3 0.05 0.3 0.65 [expr {$cap_y - 1.9}]
via2 0.45 $vss
via1 0.45 $vss
# M3 drain down the right edge
via1 [expr {$x4 + 0.27}] 7.6
hwire metal2 7.6 [expr {$x4 + 0.27}] $vss_x
vwire metal2 $vss_x $vss 7.6
via1 $vss_x $vss

# filt
rect metal1 [expr {$filt_x - 0.15}] $n_gate [expr {$x2 + 0.145}] [expr {$n_gate + 0.23}]
rect metal1 [expr {$filt_x - 0.15}] [expr {$p_gate - 0.2}] [expr {$x2 + 0.48}] $p_gate
vwire metal1 $filt_x $n_gate $p_gate

# sout
rect metal1 [expr {$x3 - 0.145}] $n_gate [expr {$x4 + 0.18}] [expr {$n_gate + 0.23}]
rect metal1 [expr {$x4 - 0.18}] [expr {$m6_row + 0.4}] [expr {$x4 + 0.18}] [expr {$n_gate + 0.23}]
rect metal1 [expr {$x3 - 0.145}] [expr {$p_gate - 0.2}] [expr {$x4 + 0.145}] $p_gate
vwire metal1 $sout_x $n_gate $p_gate
via1 $sout_x $sout_y
via2 $sout_x $sout_y
riser [expr {$x2 + 0.27}] 1.6 $sout_y
via1 [expr {$x2 + 0.645}] 7.6
vwire metal2 [expr {$x2 + 0.645}] 7.6 $sout_y
hwire metal2 $sout_y [expr {$x2 + 0.27}] [expr {$x2 + 0.645}] 0.2
track $sout_y [expr {$x2 + 0.27}] [expr {$x5 + 0.6}]
rect metal1 [expr {$x5 - 0.145}] $n_gate [expr {$x5 + 0.78}] [expr {$n_gate + 0.23}]
vwire metal1 [expr {$x5 + 0.6}] [expr {$n_gate + 0.3}] 2.95 0.18
riser [expr {$x5 + 0.6}] 2.95 $sout_y

# pmid
rect metal1 [expr {$x1 + 0.53}] [expr {$p_row - 0.15}] [expr {$x2 - 0.53}] [expr {$p_row + 0.15}]
riser [expr {$x2 - 0.645}] $p_row $pmid_y
riser [expr {$x4 - 0.27}] 8.58 $pmid_y
track $pmid_y [expr {$x2 - 0.645}] [expr {$x4 - 0.27}]

# nmid
rect metal1 [expr {$x1 + 0.155}] [expr {$n_row - 0.15}] [expr {$x2 - 0.155}] [expr {$n_row + 0.15}]
riser [expr {$x2 - 0.27}] $n_row $nmid_y
riser [expr {$x4 - 0.345}] $m6_row $nmid_y
track $nmid_y [expr {$x2 - 0.27}] [expr {$x4 - 0.345}]

# RST_N
via1 [expr {$x3 + 0.27}] 8.2
via1 [expr {$x3 + 0.27}] $n_row
vwire metal2 [expr {$x3 + 0.27}] $n_row 8.2
via1 [expr {$x5 - 0.395}] $n_row
vwire metal2 [expr {$x5 - 0.395}] $n_row $rst_y
foreach x [list [expr {$x3 + 0.27}] [expr {$x5 - 0.395}]] {
    via2 $x $rst_y
    via3 $x $rst_y
}
hwire metal4 $rst_y [expr {$cap_x + 1.5}] [expr {$x5 - 0.395}] 0.3

# ports
box 0.6um ${vdd}um 0.6um ${vdd}um
label VDD FreeSans 0.1um 0 0 0 c metal1
box 0.6um ${vss}um 0.6um ${vss}um
label VSS FreeSans 0.1um 0 0 0 c metal1
box ${filt_x}um ${sout_y}um ${filt_x}um ${sout_y}um
label filt FreeSans 0.1um 0 0 0 c metal1
box [expr {$x3 + 0.27}]um 4.9um [expr {$x3 + 0.27}]um 4.9um
label RST_N FreeSans 0.1um 0 0 0 c metal2

select top cell
drc check
drc catchup
puts "magic drc count: [drc list count total]"
writeall force {*}$cells monrail_output
gds write monrail_output.gds
quit -noprompt
