# monrail_reference: bias loop, start-up, threshold-difference reference, ready detector
#
# Floorplan, top to bottom (VDD spine and the other shared nets run as metal2
# spines down the left edge, each channel carries one metal3 track per net,
# and the short nets rh1 and rh3 reuse the tracks of rh and rd past their ends):
#   p row      start-up chain MS1 MS2 MS6 MS7, cascode biases MPB3 MPB,
#              mirror row DP1 MP5 MP2 MP1 DP2, cascode MPC1,
#              replica input MP6 (2 fingers of L 8) at the right end
#   channel    tracks of the p row
#   channel    tracks of the pair row
#   pair row   DN1 MN4a MN1 MN4b DN2, follower sink MN5, cascodes MNC4 MNC2,
#              cascode bias MNB1 MNB2, ready mirror DN3 MN7a..d MN6 MN7e..h DN4
#   channel    tracks of the loop row
#   loop row   MN2a..h (8 fingers), MS3a..c, stack MN9a..d in series order, MN10,
#              MNB3, switch MN8, MS5 MS8 MS9;
#              bias resistor RB1..RB4 as one snake at the end of the row
#
# Matching:
#   MP1, MP2 and the replica tail MP5 sit side by side (MP5 MP2 MP1) with the
#   diode in the middle and a dummy (DP1, DP2) at each end. Keep each one a single
#   W 2 finger rather than halves about a common centroid, because the models bin
#   by finger width and two W 1 halves do not match one W 2 device. Every finger
#   in this cell is drawn at the schematic's W / nf for the same reason.
#   The followers MN4a..h are two arrays of four fingers on either side of MN1,
#   so the pair shares one centroid; dummies DN1 and DN2 close the row.
#   The ready mirror is MN7 in two halves of four fingers around the diode MN6,
#   with dummies DN3 and DN4.
#   Dummies have gate, source and drain on their own rail.
#
# ready_n runs in the pair channel on the slot beside VSS, and VDD on the slot
# between rd and rn: beside rd and rn, 15 fF to each held ready_n back through
# the ready mirror and slowed the dips to 0.7 V at ss -40 C from 2.4 to 7.2 us.
#
# Every device comes from the kit's generator with its guard ring, which is
# also its body tap. Units are the internal grid of 5 nm.

proc device {name model params x y} {
    global made
    set cell [eval magic::gencell_makecell sky130::sky130_fd_pr__$model $params m 1]
    lappend made $cell
    box $x $y $x $y
    getcell $cell child 0 0
    identify $name
}

proc wire {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

# cuts with the metal each side needs around them
proc via1 {x y} {
    wire metal1 [expr {$x - 30}] [expr {$y - 36}] [expr {$x + 30}] [expr {$y + 36}]
    wire metal2 [expr {$x - 30}] [expr {$y - 36}] [expr {$x + 30}] [expr {$y + 36}]
    wire via1 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

proc via2 {x y} {
    wire metal2 [expr {$x - 30}] [expr {$y - 39}] [expr {$x + 30}] [expr {$y + 39}]
    wire metal3 [expr {$x - 35}] [expr {$y - 35}] [expr {$x + 35}] [expr {$y + 35}]
    wire via2 [expr {$x - 30}] [expr {$y - 30}] [expr {$x + 30}] [expr {$y + 30}]
}

# a source or drain finger on metal2 down or up to its track
proc drain_riser {x y track} {
    via1 $x $y
    wire metal2 [expr {$x - 30}] [expr {min($y, $track)}] [expr {$x + 30}] [expr {max($y, $track)}]
    via2 $x $track
}

# a gate bar on metal1 to its track
proc gate_riser {x y track} {
    wire metal1 [expr {$x - 30}] [expr {min($y, $track)}] [expr {$x + 30}] [expr {max($y, $track)}]
    via1 $x $track
    via2 $x $track
}

# contact and metal1 on a resistor head
proc head {x y} {
    wire viali [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    wire metal1 [expr {$x - 30}] [expr {$y - 117}] [expr {$x + 30}] [expr {$y + 123}]
}

proc port_label {name layer x y} {
    box $x $y $x $y
    label $name FreeSans 0.1um 0 0 0 c $layer
    port make
}

set made {}

snap internal
load monrail_reference

# p row, rings on the VDD rail at the top
device MS1   pfet_01v8      {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 3463 -173
device MS2   pfet_01v8      {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 5769 -173
device MS6   pfet_01v8      {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 8075 -173
device MS7   pfet_01v8      {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 10381 -173
device MPB3  pfet_01v8_lvt  {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 12687 -173
device MPB   pfet_01v8_lvt  {w 0.42 l 2 nf 1 topc 0 botc 1 viagt 100} 14393 -173
device DP1   pfet_01v8_lvt  {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 15399 -331
device MP5   pfet_01v8_lvt  {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 16305 -331
device MP2   pfet_01v8_lvt  {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 17211 -331
device MP1   pfet_01v8_lvt  {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 18117 -331
device DP2   pfet_01v8_lvt  {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 19023 -331
device MPC1  pfet_01v8_lvt  {w 4 l 0.5 nf 2 topc 0 botc 1 viagt 100} 19958 -531
device MP6   pfet_01v8_lvt  {w 5.35 l 8 nf 2 topc 0 botc 1 viagt 100} 22422 -666

# pair row, rings on the VSS rail at the bottom
device DN1   nfet_01v8_lvt  {w 2.7 l 3 nf 1 topc 1 botc 0 viagb 100} 2963 -5708
device MN4a  nfet_01v8_lvt  {w 2.7 l 3 nf 4 topc 1 botc 0 viagb 100} 5096 -5708
device MN1   nfet_01v8      {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 7129 -5578
device MN4b  nfet_01v8_lvt  {w 2.7 l 3 nf 4 topc 1 botc 0 viagb 100} 9162 -5708
device DN2   nfet_01v8_lvt  {w 2.7 l 3 nf 1 topc 1 botc 0 viagb 100} 11295 -5708
device MN5   nfet_01v8      {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 12341 -5578
device MNC4  nfet_01v8_lvt  {w 8 l 1 nf 1 topc 1 botc 0 viagb 100} 13316 -5178
device MNC2  nfet_01v8_lvt  {w 4 l 1 nf 1 topc 1 botc 0 viagb 100} 14191 -5578
device MNB1  nfet_01v8_lvt  {w 0.42 l 4 nf 1 topc 1 botc 0 viagb 100} 15237 -5936
device MNB2  nfet_01v8_lvt  {w 0.42 l 4 nf 1 topc 1 botc 0 viagb 100} 16583 -5936
device DN3   nfet_01v8_lvt  {w 1 l 2 nf 1 topc 1 botc 0 viagb 100} 17729 -5878
device MN7a  nfet_01v8_lvt  {w 1 l 2 nf 4 topc 1 botc 0 viagb 100} 19362 -5878
device MN6   nfet_01v8_lvt  {w 1 l 2 nf 1 topc 1 botc 0 viagb 100} 20995 -5878
device MN7e  nfet_01v8_lvt  {w 1 l 2 nf 4 topc 1 botc 0 viagb 100} 22628 -5878
device DN4   nfet_01v8_lvt  {w 1 l 2 nf 1 topc 1 botc 0 viagb 100} 24261 -5878

# loop row, rings on the VSS rail at the bottom
device MN2a  nfet_01v8      {w 4 l 2 nf 8 topc 1 botc 0 viagb 100} 4466 -9430
device MS3a  nfet_01v8      {w 4 l 2 nf 3 topc 1 botc 0 viagb 100} 7473 -9430
device MN9a  nfet_01v8      {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 8877 -9430
device MN9b  nfet_01v8      {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 9823 -9430
device MN9c  nfet_01v8      {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 10769 -9430
device MN9d  nfet_01v8      {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 11715 -9430
device MN10  nfet_01v8_lvt  {w 1 l 1 nf 1 topc 1 botc 0 viagb 100} 12561 -9730
device MNB3  nfet_01v8      {w 1 l 2 nf 1 topc 1 botc 0 viagb 100} 13407 -9730
device MN8   nfet_01v8      {w 8 l 2 nf 4 topc 1 botc 0 viagb 100} 15040 -9030
device MS5   nfet_01v8      {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100} 16573 -9788
device MS8   nfet_01v8      {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100} 17319 -9788
device MS9   nfet_01v8      {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100} 18065 -9788

# bias resistor, one snake of 32 segments
device RB    res_high_po_0p35 {l 10 nx 32 snake 1 viagb 100} 21629 -8843
head 19056 -9626
head 24202 -9626

# VDD
wire metal1 14996 -582 15495 -536
wire metal1 18620 -582 19119 -536
drain_riser 2634 -137 -2922
drain_riser 11858 -137 -2922
drain_riser 14164 -137 -2922
drain_riser 15270 -295 -2922
drain_riser 15528 -295 -2922
gate_riser 15026 -559 -2922
drain_riser 16176 -295 -2922
drain_riser 17082 -295 -2922
drain_riser 17988 -295 -2922
drain_riser 18894 -295 -2922
drain_riser 19152 -295 -2922
gate_riser 18650 -559 -2922
drain_riser 13187 -5209 -4232
wire metal3 160 -2952 19192 -2892
wire metal3 160 -4262 13227 -4202
wire metal2 170 -4272 230 40
via2 200 -2922
via2 200 -4232
via1 200 0
wire metal1 160 -23 24194 23

# VSS
wire metal1 2360 -5437 3259 -5391
wire metal1 10692 -5437 11591 -5391
wire metal1 17226 -5777 17925 -5731
wire metal1 23758 -5777 24457 -5731
drain_riser 2634 -5739 -4752
drain_riser 3292 -5739 -4752
gate_riser 2390 -5414 -4752
drain_riser 6900 -5609 -4752
drain_riser 10966 -5739 -4752
drain_riser 11624 -5739 -4752
gate_riser 10722 -5414 -4752
drain_riser 12112 -5609 -4752
drain_riser 16154 -5967 -4752
drain_riser 17500 -5909 -4752
drain_riser 17958 -5909 -4752
gate_riser 17256 -5754 -4752
drain_riser 24032 -5909 -4752
drain_riser 24490 -5909 -4752
gate_riser 23788 -5754 -4752
drain_riser 6786 -9461 -7804
drain_riser 7702 -9461 -7804
drain_riser 11944 -9461 -7804
drain_riser 12432 -9761 -7804
drain_riser 13178 -9761 -7804
drain_riser 14124 -9061 -7804
drain_riser 15040 -9061 -7804
drain_riser 15956 -9061 -7804
drain_riser 16444 -9819 -7804
drain_riser 17190 -9819 -7804
drain_riser 17936 -9819 -7804
wire metal1 24172 -9979 24232 -9503
wire metal3 320 -4782 24530 -4722
wire metal3 320 -7834 17976 -7774
wire metal2 330 -9996 390 -4712
via2 360 -4752
via2 360 -7804
via1 360 -6104
via1 360 -9956
wire metal1 320 -6127 24604 -6081
wire metal1 320 -9979 24345 -9933

# vref
wire metal1 20490 -1252 24047 -1206
gate_riser 20520 -1229 -2792
drain_riser 3780 -5739 -4492
drain_riser 5096 -5739 -4492
drain_riser 6412 -5739 -4492
drain_riser 7846 -5739 -4492
drain_riser 9162 -5739 -4492
drain_riser 10478 -5739 -4492
drain_riser 12570 -5609 -4492
wire metal3 800 -2822 20560 -2762
wire metal3 800 -4522 12610 -4462
drain_riser 18194 -9819 -6374
wire metal3 800 -6404 18234 -6344
wire metal2 810 -6414 870 -2752
via2 840 -2792
via2 840 -4492
via2 840 -6374

# pbias
wire metal1 13890 -266 14589 -220
wire metal1 15902 -582 16401 -536
wire metal1 16808 -582 17307 -536
wire metal1 17714 -582 18213 -536
gate_riser 13920 -243 -1752
gate_riser 15932 -559 -1752
gate_riser 16838 -559 -1752
drain_riser 17340 -295 -1752
gate_riser 17744 -559 -1752
drain_riser 14320 -5609 -3972
drain_riser 16702 -9819 -6764
wire metal3 480 -1782 17784 -1722
wire metal3 480 -4002 14360 -3942
wire metal3 480 -6794 16742 -6734
wire metal2 490 -6804 550 -1712
via2 520 -1752
via2 520 -3972
via2 520 -6764

# ready_n
wire metal1 12158 -9629 12657 -9583
drain_riser 18904 -5909 -4622
drain_riser 19820 -5909 -4622
drain_riser 22170 -5909 -4622
drain_riser 23086 -5909 -4622
gate_riser 12188 -9606 -7154
wire metal3 640 -4652 23126 -4592
wire metal3 640 -7184 12228 -7124
wire metal2 650 -7194 710 -4582
via2 680 -4622
via2 680 -7154

# n2
drain_riser 14062 -5609 -3322
drain_riser 3092 -9461 -6504
drain_riser 4008 -9461 -6504
drain_riser 4924 -9461 -6504
drain_riser 5840 -9461 -6504
wire metal3 960 -3352 14102 -3292
wire metal3 960 -6534 5880 -6474
wire metal2 970 -6544 1030 -3282
via2 1000 -3322
via2 1000 -6504

# n4
drain_riser 4438 -5739 -3452
drain_riser 5754 -5739 -3452
drain_riser 8504 -5739 -3452
drain_riser 9820 -5739 -3452
drain_riser 13445 -5209 -3452
wire metal3 4398 -3482 13485 -3422

# nb
wire metal1 2360 -266 4259 -220
wire metal1 4666 -266 6565 -220
wire metal1 6972 -266 8871 -220
wire metal1 9278 -266 11177 -220
wire metal1 3506 -5437 6379 -5391
wire metal1 6626 -5177 7325 -5131
wire metal1 7572 -5437 10445 -5391
wire metal1 11838 -5177 12537 -5131
wire metal1 2360 -9029 6265 -8983
wire metal1 6512 -9029 8127 -8983
wire metal1 8374 -9029 9073 -8983
wire metal1 9320 -9029 10019 -8983
wire metal1 10266 -9029 10965 -8983
wire metal1 11212 -9029 11911 -8983
wire metal1 12904 -9629 13603 -9583
wire metal1 13850 -8229 15923 -8183
gate_riser 2390 -243 -1362
gate_riser 4696 -243 -1362
gate_riser 7002 -243 -1362
gate_riser 9308 -243 -1362
drain_riser 19958 -495 -1362
gate_riser 3536 -5414 -3582
drain_riser 7358 -5609 -3582
gate_riser 6656 -5154 -3582
gate_riser 7602 -5414 -3582
gate_riser 11868 -5154 -3582
gate_riser 2390 -9006 -6634
gate_riser 6542 -9006 -6634
gate_riser 8404 -9006 -6634
gate_riser 9350 -9006 -6634
gate_riser 10296 -9006 -6634
gate_riser 11242 -9006 -6634
gate_riser 12934 -9606 -6634
gate_riser 13880 -8206 -6634
wire metal3 1120 -1392 19998 -1332
wire metal3 1120 -3612 11908 -3552
wire metal3 1120 -6664 13920 -6604
wire metal2 1130 -6674 1190 -1322
via2 1160 -1362
via2 1160 -3582
via2 1160 -6634

# ncas
wire metal1 12913 -4377 13412 -4331
wire metal1 13788 -5177 14287 -5131
wire metal1 14534 -5893 15633 -5847
drain_riser 14622 -137 -1492
gate_riser 12943 -4354 -3712
gate_riser 13818 -5154 -3712
drain_riser 15666 -5967 -3712
gate_riser 14564 -5870 -3712
wire metal3 1280 -1522 14662 -1462
wire metal3 1280 -3742 15706 -3682
wire metal2 1290 -3752 1350 -1452
via2 1320 -1492
via2 1320 -3712

# nd1
wire metal1 15880 -5893 16979 -5847
drain_riser 14808 -5967 -3842
drain_riser 17012 -5967 -3842
gate_riser 15910 -5870 -3842
wire metal3 14768 -3872 17052 -3812

# p1
drain_riser 18246 -295 -1622
drain_riser 19800 -495 -1622
drain_riser 20116 -495 -1622
wire metal3 18206 -1652 20156 -1592

# pcas
wire metal1 11584 -266 13483 -220
wire metal1 19526 -982 20083 -936
drain_riser 13516 -137 -1882
gate_riser 11614 -243 -1882
gate_riser 19556 -959 -1882
drain_riser 13636 -9761 -6894
drain_riser 17448 -9819 -6894
wire metal3 1440 -1912 19596 -1852
wire metal3 1440 -6924 17488 -6864
wire metal2 1450 -6934 1510 -1842
via2 1480 -1882
via2 1480 -6894

# rd
wire metal1 18172 -5777 20245 -5731
wire metal1 20492 -5777 21191 -5731
wire metal1 21438 -5777 23511 -5731
drain_riser 22422 -630 -2012
gate_riser 18202 -5754 -4102
drain_riser 21224 -5909 -4102
gate_riser 20522 -5754 -4102
gate_riser 21468 -5754 -4102
drain_riser 8648 -9461 -7024
wire metal3 1600 -2042 22462 -1982
wire metal3 1600 -4132 21508 -4072
wire metal3 1600 -7054 8688 -6994
wire metal2 1610 -7064 1670 -1972
via2 1640 -2012
via2 1640 -4102
via2 1640 -7024

# rh1
drain_riser 9106 -9461 -7284
drain_riser 9594 -9461 -7284
wire metal3 9066 -7314 9634 -7254

# rh
drain_riser 10052 -9461 -7284
drain_riser 10540 -9461 -7284
drain_riser 12690 -9761 -7284
wire metal3 10012 -7314 12730 -7254

# rh3
drain_riser 10998 -9461 -7024
drain_riser 11486 -9461 -7024
wire metal3 10958 -7054 11526 -6994

# rn
drain_riser 18446 -5909 -4362
drain_riser 19362 -5909 -4362
drain_riser 20278 -5909 -4362
drain_riser 20766 -5909 -4362
drain_riser 21712 -5909 -4362
drain_riser 22628 -5909 -4362
drain_riser 23544 -5909 -4362
drain_riser 14582 -9061 -7414
drain_riser 15498 -9061 -7414
wire metal3 1760 -4392 23584 -4332
wire metal3 1760 -7444 15538 -7384
wire metal2 1770 -7454 1830 -4322
via2 1800 -4362
via2 1800 -7414

# rs
drain_riser 2634 -9461 -7544
drain_riser 3550 -9461 -7544
drain_riser 4466 -9461 -7544
drain_riser 5382 -9461 -7544
drain_riser 6298 -9461 -7544
wire metal1 19026 -9743 19086 -7544
via1 19056 -7544
via2 19056 -7544
wire metal3 2594 -7574 19096 -7514

# rt
drain_riser 16434 -295 -2142
drain_riser 20764 -630 -2142
drain_riser 24080 -630 -2142
wire metal3 16394 -2172 24120 -2112

# st
wire metal1 16170 -9745 16669 -9699
wire metal1 16916 -9745 17415 -9699
wire metal1 17662 -9745 18161 -9699
drain_riser 11210 -137 -2272
drain_riser 7244 -9461 -7674
drain_riser 8160 -9461 -7674
gate_riser 16200 -9722 -7674
gate_riser 16946 -9722 -7674
gate_riser 17692 -9722 -7674
wire metal3 1920 -2302 11250 -2242
wire metal3 1920 -7704 17732 -7644
wire metal2 1930 -7714 1990 -2232
via2 1960 -2272
via2 1960 -7674

# st1
drain_riser 4292 -137 -2402
drain_riser 4940 -137 -2402
wire metal3 4252 -2432 4980 -2372

# st2
drain_riser 6598 -137 -2532
drain_riser 7246 -137 -2532
wire metal3 6558 -2562 7286 -2502

# st3
drain_riser 8904 -137 -2662
drain_riser 9552 -137 -2662
wire metal3 8864 -2692 9592 -2632

# ports
port_label VDD metal1 1360 0
port_label VSS metal1 1440 -9956
port_label vref metal2 840 -3642
port_label pbias metal2 520 -4258
port_label ready_n metal2 680 -5693

drc check
drc catchup
puts "magic drc: [drc list count total]"

eval writeall force [lsort -unique $made] monrail_reference
gds write monrail_reference.gds
quit -noprompt
