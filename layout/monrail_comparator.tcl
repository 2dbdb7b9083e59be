# monrail_comparator floorplan (um, origin near the lower left)
#
#   y 45-48    tracks pbias nmid nbias cs_out (metal3)
#   y 40-45    x 20-59, pbias units: dummy ML1 ML2 MT1 MT2 MT3 MBA MBB dummy, W 2 L 1
#   y 37-40    tracks tail vdiv vref tail (metal3)
#   y 30-37    x 0-117, input pair: dummy MPA1 MPB1 MPB2 MPA2 dummy, W 8 L 8 nf 2
#   y 27-29    tracks outa outb (metal3)
#   y 22-26    x 41-76, loads, upper row: dummy MDB MXB dummy, W 1.25 (MXB W 1.335) L 5
#   y 18-22    tracks outa outb (lower row) and outb outa (upper row)
#   y 14-17    x 41-76, loads, lower row: dummy MDA MXA dummy, W 1.25 (MXA W 1.335) L 5
#   y 7-14     tracks nbias outa outb, and outa outb cs_out for MCS and MCD
#   y 2-12     x 21-96, MCS, sinks (dummy MSA MNB MSB dummy), MCD
#
# the pair, the loads and the sinks share one vertical axis (x 58.6). outa and
# outb meet on short metal2 trunks in the gaps of the load rows, left and right
# of the axis, to keep their wiring and their coupling small. MCS sits at the
# outa side and MCD at the outb side.
#
# matching
#   the pair is ABBA (MPA1 MPB1 MPB2 MPA2), so both sides share one centroid.
#   the loads form a cross-quad: MDA and MXB sit on one diagonal (both gates on outa),
#   MXA and MDB on the other (both gates on outb), so each ratio that sets the
#   hysteresis is common-centroid.
#   the sinks sit either side of their diode MNB.
#   dummies: one device at each end of every row, gate, source and drain on the
#   rail of its ring (VDD for the pfet rows, VSS for the nfet rows).
#
# every device carries the generator's guard ring as its body tap; the rings of a
# row share one metal1 rail (VSS at the ring bottoms of the nfet rows, VDD at the
# ring tops of the pfet rows). terminals rise on metal2 to metal3 tracks, and the
# tracks of the quiet nets meet on metal2 trunks at the left.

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
proc device {model w l nf cx cy name} {
    global cells
    set cell [magic::gencell_makecell sky130::sky130_fd_pr__$model w $w l $l nf $nf m 1 guard 1]
    if {[lsearch $cells $cell] < 0} { lappend cells $cell }
    box ${cx}um ${cy}um ${cx}um ${cy}um
    getcell $cell child 0 0
    identify $name
}

load monrail_comparator
box 0 0 0 0

# rails and tracks, y in um
set vss_a 2.0
set vss_b 14.0
set vss_c 22.6
set vdd_e 36.03
set vdd_f 44.33
set nbias_a 7.6
set outa_a 8.4
set outb_a 9.2
set outa_m 12.2
set outb_m 12.9
set cs_m 13.6
set outa_b 18.8
set outb_b 19.6
set outb_c 20.4
set outa_c 21.6
set outa_e 27.3
set outb_e 28.9
set tail_e 37.2
set vdiv_e 38.0
set vref_e 38.8
set tail_f 39.8
set pbias_g 45.6
set nmid_g 46.4
set nbias_g 47.2
set cs_g 48.0

# trunks, x in um
set vss_x -1.5
set vdd_x -2.5
set outa_x 49.25
set outb_x 68.45
set nbias_x -5.5
set tail_x -6.5
set port_x -8.0
set cs_x 19.1

# sinks row: W 3 L 10 (MNB W 2 L 10), rings down on vss_a
set y3 [expr {$vss_a + 2.285}]
set y2 [expr {$vss_a + 1.785}]
foreach {name w cx} {XDA0 3 31.9 XMSA 3 45.25 XMNB 2 58.6 XMSB 3 71.95 XDA1 3 85.3} {
    set cy [expr {$w == 3 ? $y3 : $y2}]
    device nfet_01v8_lvt $w 10 1 $cx $cy $name
    ring_contacts [expr {$cx - 5.8}] [expr {$cx + 5.8}] $vss_a
}
# common-source stage: W 8 L 0.5
set ycs [expr {$vss_a + 4.785}]
device nfet_01v8_lvt 8 0.5 1 23.05 $ycs XMCS
device nfet_01v8_lvt 8 0.5 1 94.15 $ycs XMCD
foreach cx {23.05 94.15} { ring_contacts [expr {$cx - 1.05}] [expr {$cx + 1.05}] $vss_a }
hwire metal1 $vss_a $vss_x 96.0 0.145

# sinks row dummies
foreach cx {31.9 85.3} {
    drop [expr {$cx - 5.145}] $y3 $vss_a
    drop [expr {$cx + 5.145}] $y3 $vss_a
    rect metal1 [expr {$cx - 0.2}] $vss_a [expr {$cx + 0.2}] [expr {$y3 - 1.66}]
}

# MSA: outa, nbias, VSS
drop [expr {45.25 - 5.145}] $y3 $vss_a
riser [expr {45.25 + 5.145}] $y3 $outa_a
riser 45.25 [expr {$y3 + 1.775}] $nbias_a
# MNB: nbias diode
drop [expr {58.6 - 5.145}] $y2 $vss_a
riser [expr {58.6 + 5.145}] $y2 $nbias_a
riser 58.6 [expr {$y2 + 1.275}] $nbias_a
# MSB: outb, nbias, VSS
drop [expr {71.95 - 5.145}] $y3 $vss_a
riser [expr {71.95 + 5.145}] $y3 $outb_a
riser 71.95 [expr {$y3 + 1.775}] $nbias_a
track $nbias_a $nbias_x 71.95
track $outa_a $outa_x [expr {45.25 + 5.145}]
track $outb_a $outb_x [expr {71.95 + 5.145}]

# MCS: cs_out, gate outa; the gate leaves on metal1 over the ring because the
# strips of an L 0.5 device sit too close for a riser beside the drain
drop [expr {23.05 + 0.395}] $ycs $vss_a
riser [expr {23.05 - 0.395}] $ycs $cs_m
set gate_y [expr {$ycs + 5.4}]
rect metal1 [expr {23.05 - 0.2}] [expr {$ycs + 4.16}] [expr {23.05 + 0.2}] [expr {$gate_y + 0.18}]
hwire metal1 $gate_y 23.05 24.55 0.18
riser 24.55 $gate_y $outa_m
# MCD: gate outb, drain and source on VSS
drop [expr {94.15 - 0.395}] $ycs $vss_a
drop [expr {94.15 + 0.395}] $ycs $vss_a
rect metal1 [expr {94.15 - 0.2}] [expr {$ycs + 4.16}] [expr {94.15 + 0.2}] [expr {$gate_y + 0.18}]
hwire metal1 $gate_y 92.65 94.15 0.18
riser 92.65 $gate_y $outb_m
track $outa_m $outa_x 24.55
track $outb_m $outb_x 92.65
track $cs_m [expr {23.05 - 0.395}] $cs_x

# load rows: diode W 1.25 L 5, cross W 1.335 L 5
set ld 1.25
set lx 1.335
set sd 2.645
set ring 3.3

# lower load row, rings down on vss_b
set yd [expr {$vss_b + $ld / 2 + 0.785}]
set yx [expr {$vss_b + $lx / 2 + 0.785}]
foreach {name w cx} [list XDB0 $ld 44.575 XMDA $ld 53.925 XMXA $lx 63.275 XDB1 $ld 72.625] {
    set cy [expr {$w == $ld ? $yd : $yx}]
    device nfet_01v8_lvt $w 5 1 $cx $cy $name
    ring_contacts [expr {$cx - $ring}] [expr {$cx + $ring}] $vss_b
}
hwire metal1 $vss_b $vss_x 76.7 0.145
foreach cx {44.575 72.625} {
    drop [expr {$cx - $sd}] $yd $vss_b
    drop [expr {$cx + $sd}] $yd $vss_b
    rect metal1 [expr {$cx - 0.2}] $vss_b [expr {$cx + 0.2}] [expr {$yd - $ld / 2 - 0.16}]
}
# MDA: diode on outa
drop [expr {53.925 - $sd}] $yd $vss_b
riser [expr {53.925 + $sd}] $yd $outa_b
riser 53.925 [expr {$yd + $ld / 2 + 0.275}] $outa_b
# MXA: drain outa, gate outb
drop [expr {63.275 - $sd}] $yx $vss_b
riser [expr {63.275 + $sd}] $yx $outa_b
riser 63.275 [expr {$yx + $lx / 2 + 0.275}] $outb_b
track $outa_b $outa_x [expr {63.275 + $sd}]
track $outb_b $outb_x 63.275

# upper load row, rings down on vss_c, terminals down into the same channel
set yd [expr {$vss_c + $ld / 2 + 0.785}]
set yx [expr {$vss_c + $lx / 2 + 0.785}]
foreach {name w cx} [list XDC0 $ld 44.575 XMDB $ld 53.925 XMXB $lx 63.275 XDC1 $ld 72.625] {
    set cy [expr {$w == $ld ? $yd : $yx}]
    device nfet_01v8_lvt $w 5 1 $cx $cy $name
    ring_contacts [expr {$cx - $ring}] [expr {$cx + $ring}] $vss_c
}
hwire metal1 $vss_c $vss_x 76.7 0.145
foreach cx {44.575 72.625} {
    drop [expr {$cx - $sd}] $yd $vss_c
    drop [expr {$cx + $sd}] $yd $vss_c
    rect metal1 [expr {$cx - 0.2}] $vss_c [expr {$cx + 0.2}] [expr {$yd - $ld / 2 - 0.16}]
}
# MDB: diode on outb
drop [expr {53.925 - $sd}] $yd $vss_c
riser [expr {53.925 + $sd}] $yd $outb_c
riser 53.925 [expr {$yd - $ld / 2 - 0.275}] $outb_c
# MXB: drain outb, gate outa
drop [expr {63.275 - $sd}] $yx $vss_c
riser [expr {63.275 + $sd}] $yx $outb_c
riser 63.275 [expr {$yx - $lx / 2 - 0.275}] $outa_c
track $outb_c 53.925 $outb_x
track $outa_c $outa_x 63.275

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
foreach {name cx} {XDF0 21.5 XML1 25.96 XML2 30.42 XMT1 34.88 XMT2 39.34 XMT3 43.8 XMBA 48.26 XMBB 52.72 XDF1 57.18} {
    device pfet_01v8_lvt 2 1 1 $cx $yf $name
    ring_contacts [expr {$cx - 1.3}] [expr {$cx + 1.3}] $vdd_f
}
hwire metal1 $vdd_f $vdd_x 59.0 0.145
foreach cx {21.5 57.18} {
    drop [expr {$cx - 0.645}] $yf $vdd_f
    drop [expr {$cx + 0.645}] $yf $vdd_f
    drop $cx [expr {$yf + 1.32}] $vdd_f
}
# tail units, common-source load: source on VDD, gate on pbias
foreach {cx drain drain_y} [list 25.96 cs_out $cs_g 30.42 cs_out $cs_g \
                                 34.88 tail $tail_f 39.34 tail $tail_f 43.8 tail $tail_f] {
    drop [expr {$cx - 0.645}] $yf $vdd_f
    riser [expr {$cx + 0.645}] $yf $drain_y
    riser $cx [expr {$yf + 1.32}] $pbias_g
}
# half unit: MBA then MBB in series into nbias
drop [expr {48.26 - 0.645}] $yf $vdd_f
riser [expr {48.26 + 0.645}] $yf $nmid_g
riser 48.26 [expr {$yf + 1.32}] $pbias_g
riser [expr {52.72 - 0.645}] $yf $nmid_g
riser [expr {52.72 + 0.645}] $yf $nbias_g
riser 52.72 [expr {$yf + 1.32}] $pbias_g
track $tail_f $tail_x [expr {43.8 + 0.645}]
track $pbias_g $port_x 52.72
track $nmid_g [expr {48.26 + 0.645}] [expr {52.72 - 0.645}]
track $nbias_g $nbias_x [expr {52.72 + 0.645}]
track $cs_g [expr {30.42 + 0.645}] $cs_x

# trunks
vwire metal2 $vss_x $vss_a $vss_c 0.2
foreach y [list $vss_a $vss_b $vss_c] { via1 $vss_x $y }
vwire metal2 $vdd_x $vdd_e $vdd_f 0.2
foreach y [list $vdd_e $vdd_f] { via1 $vdd_x $y }
vwire metal2 $outa_x $outa_a $outa_e 0.2
foreach y [list $outa_a $outa_m $outa_b $outa_c $outa_e] { via2 $outa_x $y }
vwire metal2 $outb_x $outb_a $outb_e 0.2
foreach y [list $outb_a $outb_m $outb_b $outb_c $outb_e] { via2 $outb_x $y }
vwire metal2 $nbias_x $nbias_a $nbias_g 0.2
foreach y [list $nbias_a $nbias_g] { via2 $nbias_x $y }
vwire metal2 $tail_x $tail_e $tail_f 0.2
foreach y [list $tail_e $tail_f] { via2 $tail_x $y }
vwire metal2 $cs_x $cs_m $cs_g 0.2
foreach y [list $cs_m $cs_g] { via2 $cs_x $y }

# ports
box ${vss_x}um 10um ${vss_x}um 10um
label VSS FreeSans 0.1um 0 0 0 c metal2
box ${vdd_x}um 40um ${vdd_x}um 40um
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
