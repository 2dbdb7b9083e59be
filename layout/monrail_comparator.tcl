# monrail_comparator floorplan (um, origin near the lower left)
#
#   y 48-50    tracks pbias cs_out (metal3)
#   y 43-48    x 20-86, pbias units: dummy ML1 ML2 ML3 MT1..MT10 dummy, W 2 L 1
#   y 40-43    tracks tail vdiv vref tail (metal3)
#   y 33-40    x 0-117, input pair: dummy MPA1 MPB1 MPB2 MPA2 dummy, W 8 L 8 nf 2
#   y 30-33    tracks outa outb (metal3)
#   y 24-30    x 18-99, loads, upper row: dummy MDB1 MXB1 MXA2 MDA2 dummy, L 7.75
#   y 19-24    tracks da xa outa outb xb db (metal3), both load rows
#   y 13-19    x 18-99, loads, lower row: dummy MDA1 MXA1 MXB2 MDB2 dummy, L 7.75
#   y 10-12    tracks cs_out outa outb (metal3)
#   y 2-13     x 36-81, MCS under the outa side, MCD under the outb side, W 9 L 1
#
# the pair, the loads, MCS and MCD share one vertical axis (x 58.575). outa and
# outb run on metal2 trunks in the ring gaps left and right of the axis, from
# the gates of MCS and MCD up to the pair's drains.
#
# matching
#   the pair is ABBA (MPA1 MPB1 MPB2 MPA2), so both sides share one centroid.
#   each load is two devices in series (1 at its drain, 2 at VSS). each half of
#   the load array is a cross-quad, MDA and MXB (gates on outa) on one diagonal,
#   MXA and MDB (gates on outb) on the other, and the right half is the left
#   half turned about the array centre, so all four loads share one centroid.
#   MCD is MCS's dummy on outb, mirrored about the axis.
#   dummies: one device at each end of the pair row, the load rows and the pbias
#   row, gate, source and drain on the rail of its ring (VDD for the pfet rows,
#   VSS for the nfet rows).
#
# every device carries the generator's guard ring as its body tap; the rings of a
# row share one metal1 rail (VSS at the ring bottoms of the nfet rows, VDD at the
# ring tops of the pfet rows). terminals rise on metal2 to metal3 tracks. in the
# channel between the load rows the lower row's tracks lie below the upper row's
# wherever two terminals share an x, and the gate contacts sit off the device
# centre (lower row left, upper row right), so no two metal2 risers meet.

source [file join [file dirname [file normalize [info script]]] wires.tcl]
# a terminal at (x, y) up or down on metal2 to a metal3 track
proc riser {x y track} {
    via1 $x $y
    vwire metal2 $x $y $track
    via2 $x $track
}

# a terminal down or up on metal2 to a metal1 rail
proc drop {x y rail} {
    via1 $x $y
    vwire metal2 $x $y $rail
    via1 $x $rail
}

proc track {y x1 x2} {
    hwire metal3 $y $x1 $x2
}

# mcons along a ring side that lies under a rail
proc ring_contacts {x1 x2 y} {
    for {set x [expr {$x1 + 0.5}]} {$x < $x2 - 0.4} {set x [expr {$x + 1.5}]} { mcon $x $y }
}

# device geometry: W per finger, total gate length across the cell
# nfet: source and drain strips at cx -+ (l/2 + 0.145), gate strips at cy -+ (w/2 + 0.275),
#       ring at cx -+ (l/2 + 0.715), cy -+ (w/2 + 0.785)
# pfet, nf 1: gate strips at cy -+ (w/2 + 0.32), ring at cy -+ (w/2 + 0.83)
# pfet, nf 2: strips at cx - (l + 0.29), cx, cx + (l + 0.29); fingers centred at cx -+ (l/2 + 0.145)
set cells {}
proc device {model w l nf cx cy name args} {
    global cells
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf m 1 guard 1 {*}$args]
    if {[lsearch $cells $cell] < 0} { lappend cells $cell }
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cell child 0 0
    identify $name
}

load monrail_comparator
box 0 0 0 0

# rails and tracks, y in um
set vss_a 2.0
set vss_b 13.5
set vss_c 24.54
set vdd_e 39.31
set vdd_f 47.61
set cs_m 10.3
set outa_m 11.1
set outb_m 11.9
set da_t 19.74
set xa_t 20.54
set outa_t 21.34
set outb_t 22.14
set xb_t 22.94
set db_t 23.74
set outa_e 30.58
set outb_e 32.18
set tail_e 40.48
set vdiv_e 41.28
set vref_e 42.08
set tail_f 43.08
set pbias_g 48.88
set cs_g 49.68

# trunks, x in um
set vss_x -1.5
set vdd_x -2.5
set tail_x -6.5
set port_x -8.0
set cs_x 12.0
set outa_x 44.575
set outb_x 72.575

# common-source stage: W 9 L 1, rings down on vss_a
set wcs 9
set ycs [expr {$vss_a + $wcs / 2.0 + 0.785}]
set gate_y [expr {$ycs + $wcs / 2.0 + 0.275}]
set mcs_x 37.575
set mcd_x 79.575
device nfet_01v8_lvt $wcs 1 1 $mcs_x $ycs XMCS
device nfet_01v8_lvt $wcs 1 1 $mcd_x $ycs XMCD
foreach cx [list $mcs_x $mcd_x] { ring_contacts [expr {$cx - 1.2}] [expr {$cx + 1.2}] $vss_a }
hwire metal1 $vss_a $vss_x [expr {$mcd_x + 1.5}] 0.145
# MCS: cs_out, gate outa, VSS
drop [expr {$mcs_x - 0.645}] $ycs $vss_a
riser [expr {$mcs_x + 0.645}] $ycs $cs_m
riser $mcs_x $gate_y $outa_m
# MCD: gate outb, drain and source on VSS
drop [expr {$mcd_x - 0.645}] $ycs $vss_a
drop [expr {$mcd_x + 0.645}] $ycs $vss_a
riser $mcd_x $gate_y $outb_m
track $cs_m $cs_x [expr {$mcs_x + 0.645}]
track $outa_m $mcs_x $outa_x
track $outb_m $outb_x $mcd_x

# load rows: diode W 4.1, cross W 4.265, each unit L 7.75
set ld 4.1
set lx 4.265
set lu 7.75
set sd [expr {$lu / 2 + 0.145}]
set ring [expr {$lu / 2 + 0.8}]
set gate_shift 1.5
set columns {}
foreach k {0 1 2 3 4 5} { lappend columns [expr {58.575 + ($k - 2.5) * 14.0}] }

# a load unit at column cx of a row whose rings sit on rail: left and right
# strip nets, gate net, and the side of the row (up or down) where the channel lies
proc load_unit {name w cx rail left right gate side} {
    global lu sd gate_shift da_t xa_t outa_t outb_t xb_t db_t
    # one gate contact, on the channel side, to keep the poly strips off outa and
    # outb; the generator then centres the ring, and the device sits 0.155 um
    # off the cell centre, away from the missing contact
    set cell_y [expr {$rail + $w / 2 + 0.63}]
    if {$side eq "up"} {
        device nfet_01v8_lvt $w $lu 1 $cx $cell_y $name botc 0
        set cy [expr {$cell_y - 0.155}]
    } else {
        device nfet_01v8_lvt $w $lu 1 $cx $cell_y $name topc 0
        set cy [expr {$cell_y + 0.155}]
    }
    ring_contacts [expr {$cx - $::ring}] [expr {$cx + $::ring}] $rail
    foreach net [list $left $right] x [list [expr {$cx - $sd}] [expr {$cx + $sd}]] {
        if {$net eq "VSS"} {
            drop $x $cy $rail
        } else {
            riser $x $cy [set ${net}_t]
        }
    }
    if {$side eq "up"} {
        riser [expr {$cx - $gate_shift}] [expr {$cy + $w / 2 + 0.275}] [set ${gate}_t]
    } else {
        riser [expr {$cx + $gate_shift}] [expr {$cy - $w / 2 - 0.275}] [set ${gate}_t]
    }
}

proc load_dummy {name w cx rail} {
    global lu sd
    set cy [expr {$rail + $w / 2 + 0.785}]
    device nfet_01v8_lvt $w $lu 1 $cx $cy $name
    ring_contacts [expr {$cx - $::ring}] [expr {$cx + $::ring}] $rail
    drop [expr {$cx - $sd}] $cy $rail
    drop [expr {$cx + $sd}] $cy $rail
    rect metal1 [expr {$cx - 0.2}] $rail [expr {$cx + 0.2}] [expr {$cy - $w / 2 - 0.16}]
}

# lower row, rings down on vss_b, terminals up into the channel
load_dummy XDB0 $ld [lindex $columns 0] $vss_b
load_unit XMDA1 $ld [lindex $columns 1] $vss_b outa da outa up
load_unit XMXA1 $lx [lindex $columns 2] $vss_b outa xa outb up
load_unit XMXB2 $lx [lindex $columns 3] $vss_b xb VSS outa up
load_unit XMDB2 $ld [lindex $columns 4] $vss_b db VSS outb up
load_dummy XDB1 $ld [lindex $columns 5] $vss_b
hwire metal1 $vss_b $vss_x [expr {[lindex $columns end] + $ring}] 0.145

# upper row, rings down on vss_c, terminals down into the same channel
load_dummy XDC0 $ld [lindex $columns 0] $vss_c
load_unit XMDB1 $ld [lindex $columns 1] $vss_c outb db outb down
load_unit XMXB1 $lx [lindex $columns 2] $vss_c outb xb outa down
load_unit XMXA2 $lx [lindex $columns 3] $vss_c VSS xa outb down
load_unit XMDA2 $ld [lindex $columns 4] $vss_c VSS da outa down
load_dummy XDC1 $ld [lindex $columns 5] $vss_c
hwire metal1 $vss_c $vss_x [expr {[lindex $columns end] + $ring}] 0.145

# channel tracks, each from its first terminal to its last
lassign $columns - x1 x2 x3 x4
track $da_t [expr {$x1 + $sd}] [expr {$x4 + $sd}]
track $xa_t [expr {$x2 + $sd}] [expr {$x3 + $sd}]
track $outa_t [expr {$x1 - $sd}] [expr {$x4 + $gate_shift}]
track $outb_t [expr {$x1 - $sd}] [expr {$x4 - $gate_shift}]
track $xb_t [expr {$x2 + $sd}] [expr {$x3 - $sd}]
track $db_t [expr {$x1 + $sd}] [expr {$x4 - $sd}]

# input pair: W 8 L 8 nf 2 (W 4 a finger), rings up on vdd_e
set ye [expr {$vdd_e - 2.83}]
foreach {name cx} {XDE0 9.2 XMPA1 28.95 XMPB1 48.7 XMPB2 68.45 XMPA2 88.2 XDE1 107.95} {
    device pfet_01v8_lvt 4 8 2 $cx $ye $name
    ring_contacts [expr {$cx - 8.95}] [expr {$cx + 8.95}] $vdd_e
    # both fingers' top gate strips joined over the drain
    rect metal1 [expr {$cx - 0.2}] [expr {$ye + 2.205}] [expr {$cx + 0.2}] [expr {$ye + 2.435}]
}
hwire metal1 $vdd_e $vdd_x 117.0 0.145
foreach cx {9.2 107.95} {
    drop [expr {$cx - 8.29}] $ye $vdd_e
    drop $cx $ye $vdd_e
    drop [expr {$cx + 8.29}] $ye $vdd_e
    drop [expr {$cx - 4.145}] [expr {$ye + 2.32}] $vdd_e
}
foreach {cx gate drain drain_y} [list 28.95 $vdiv_e outa $outa_e 48.7 $vref_e outb $outb_e \
                                      68.45 $vref_e outb $outb_e 88.2 $vdiv_e outa $outa_e] {
    riser [expr {$cx - 8.29}] $ye $tail_e
    riser [expr {$cx + 8.29}] $ye $tail_e
    riser [expr {$cx - 4.145}] [expr {$ye + 2.32}] $gate
    riser $cx $ye $drain_y
}
track $tail_e $tail_x [expr {88.2 + 8.29}]
track $vdiv_e $port_x [expr {88.2 - 4.145}]
track $vref_e $port_x [expr {68.45 - 4.145}]
track $outa_e 28.95 88.2
track $outb_e 48.7 $outb_x

# pbias units: W 2 L 1, rings up on vdd_f
set yf [expr {$vdd_f - 1.83}]
set names {XDF0 XML1 XML2 XML3 XMT1 XMT2 XMT3 XMT4 XMT5 XMT6 XMT7 XMT8 XMT9 XMT10 XDF1}
set units {}
foreach name $names { lappend units $name [expr {21.5 + 4.46 * [llength $units] / 2}] }
set last_x [lindex $units end-2]
foreach {name cx} $units {
    device pfet_01v8_lvt 2 1 1 $cx $yf $name
    ring_contacts [expr {$cx - 1.3}] [expr {$cx + 1.3}] $vdd_f
}
hwire metal1 $vdd_f $vdd_x [expr {[lindex $units end] + 1.5}] 0.145
foreach cx [list 21.5 [lindex $units end]] {
    drop [expr {$cx - 0.645}] $yf $vdd_f
    drop [expr {$cx + 0.645}] $yf $vdd_f
    drop $cx [expr {$yf + 1.32}] $vdd_f
}
# tail units and common-source load: source on VDD, gate on pbias
foreach {name cx} [lrange $units 2 end-2] {
    set drain_y [expr {[string match XML* $name] ? $cs_g : $tail_f}]
    drop [expr {$cx - 0.645}] $yf $vdd_f
    riser [expr {$cx + 0.645}] $yf $drain_y
    riser $cx [expr {$yf + 1.32}] $pbias_g
}
track $tail_f $tail_x [expr {$last_x + 0.645}]
track $pbias_g $port_x $last_x
track $cs_g $cs_x [expr {[dict get $units XML3] + 0.645}]

# trunks
vwire metal2 $vss_x $vss_a $vss_c 0.2
foreach y [list $vss_a $vss_b $vss_c] { via1 $vss_x $y }
vwire metal2 $vdd_x $vdd_e $vdd_f 0.2
foreach y [list $vdd_e $vdd_f] { via1 $vdd_x $y }
vwire metal2 $outa_x $outa_m $outa_e 0.2
foreach y [list $outa_m $outa_t $outa_e] { via2 $outa_x $y }
vwire metal2 $outb_x $outb_m $outb_e 0.2
foreach y [list $outb_m $outb_t $outb_e] { via2 $outb_x $y }
vwire metal2 $tail_x $tail_e $tail_f 0.2
foreach y [list $tail_e $tail_f] { via2 $tail_x $y }
vwire metal2 $cs_x $cs_m $cs_g 0.2
foreach y [list $cs_m $cs_g] { via2 $cs_x $y }

# ports
box ${vss_x}um 10um ${vss_x}um 10um
label VSS FreeSans 0.1um 0 0 0 c metal2
box ${vdd_x}um 44um ${vdd_x}um 44um
label VDD FreeSans 0.1um 0 0 0 c metal2
box ${port_x}um ${vdiv_e}um ${port_x}um ${vdiv_e}um
label vdiv FreeSans 0.1um 0 0 0 c metal3
box ${port_x}um ${vref_e}um ${port_x}um ${vref_e}um
label vref FreeSans 0.1um 0 0 0 c metal3
box ${port_x}um ${pbias_g}um ${port_x}um ${pbias_g}um
label pbias FreeSans 0.1um 0 0 0 c metal3
box ${cs_x}um 30um ${cs_x}um 30um
label cs_out FreeSans 0.1um 0 0 0 c metal2

select top cell
drc check
drc catchup
puts "magic drc count: [drc list count total]"
writeall force {*}$cells monrail_comparator
gds write monrail_comparator.gds
quit -noprompt
