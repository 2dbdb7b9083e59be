# monrail_reference: bias loop, start-up, stacked threshold-difference reference, ready detector
#
# Floorplan, top to bottom. The nets shared by several rows run as metal2 spines
# down the left edge; each row owns one channel on its gate side with one metal3
# track per net, sources and drains rise to it on metal2 and gates on metal1.
#   bias row     start-up chain MS1 MS2 MS6 MS7, cascode biases MPB3 MPB, pbias
#                capacitor MP10, mirror row DP1 MP5 MP2 MP1 DP2, cascode MPC1,
#                replica input MP6 (one finger of L 8) and the steering device
#                MP11 at the right end
#   feed row     cascodes MPC7 MPC8 MPC9, then the feeds of ns, nb2 and nb3 between
#                dummies DP3 and DP4, each pair of series devices side by side
#   first row    kick MS5, switches MS8 MS9, MNB3 and the loop cascode MNC2 at the
#                left end, then DN1 MN4a MN1 MN4b DN2, follower sink MN5, cascode
#                MNC4, cascode bias MNB1 MNB2, ncas capacitor MN19, ready mirror
#                DN3 MN7a..d MN6 MN7e..h DN4
#   loop row     MN2a..h (8 fingers), MS3a..c, the diode MS10 under the kick
#                switch MS9, bias resistor RB1..RB4 as one
#                snake, then under the ready mirror the switch MN8, the stack
#                MN9a..d in series order and MN10
#   sink row     the units on ns between DN5 and DN6 (MN11a MN17a MN11b MN14a MN17b
#                MN11c MN17c MN11d), then the second stage DN7 MN13a MN12 MN13b DN8
#   output row   the output stage DN9 MN15a MN16 MN15b DN10, its cascode MNC5 and
#                the nb3 capacitor MN18
#
# Matching:
#   MP1, MP2 and the replica tail MP5 sit side by side (MP5 MP2 MP1) with the
#   diode in the middle and a dummy (DP1, DP2) at each end. Keep each one a single
#   W 2 finger rather than halves about a common centroid, because the models bin
#   by finger width and two W 1 halves do not match one W 2 device. Every finger
#   in this cell is drawn at the schematic's W / nf for the same reason.
#   The diode and followers of each stage share one centroid: MN4a..h are two
#   arrays of four fingers on either side of MN1, MN13a..h two arrays of four
#   around the nine fingers of MN12a..i, and the nine output followers MN16a..i
#   sit between the two halves of MN15a..f; dummies close each group.
#   The sink units MN11a..d, MN14a and MN17a..c are one row of equal units with
#   the four diode units spread over it, between dummies.
#   The ready mirror is MN7 in two halves of four fingers around the diode MN6,
#   with dummies DN3 and DN4.
#   Dummies have gate, source and drain on their own rail.
#
# In every channel the tracks of VDD, pbias and pcas lie next to the row and the
# VSS track between them and the other nets. pbias must see little wire to VSS:
# 10 to 20 fF there held it up after a supply step, and vref stayed 5 mV off for
# microseconds.
#
# The ready detector sits at the right end, away from the spines. rd is one metal2
# line from MP6 through the mirror's gate bar down to MN9a, and ready_n one line
# from MP11 down to MN10. Charge on rd keeps the mirror sinking after a dip: with
# rd and ready_n on tracks across the cell (80 fF on rd, 16 fF between them) a
# 10 ns dip to 0.7 V asserted after 3.3 us at ss -40 C, 1.3 us on the schematic.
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

# bias row, rings on the VDD rail at the top
device MS1   pfet_01v8        {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 4223 -173
device MS2   pfet_01v8        {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 6229 -173
device MS6   pfet_01v8        {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 8235 -173
device MS7   pfet_01v8        {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 10241 -173
device MPB3  pfet_01v8_lvt    {w 0.42 l 8 nf 1 topc 0 botc 1 viagt 100} 12247 -173
device MPB   pfet_01v8_lvt    {w 0.84 l 2 nf 1 topc 0 botc 1 viagt 100} 13653 -215
device MP10  pfet_01v8_lvt    {w 8 l 16 nf 1 topc 0 botc 1 viagt 100} 15859 -931
device DP1   pfet_01v8_lvt    {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 17965 -331
device MP5   pfet_01v8_lvt    {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 18571 -331
device MP2   pfet_01v8_lvt    {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 19177 -331
device MP1   pfet_01v8_lvt    {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 19783 -331
device DP2   pfet_01v8_lvt    {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 20389 -331
device MPC1  pfet_01v8_lvt    {w 4 l 0.5 nf 2 topc 0 botc 1 viagt 100} 21024 -531
device MP6   pfet_01v8_lvt    {w 3.2 l 8 nf 1 topc 0 botc 1 viagt 100} 23718 -451
device MP11  pfet_01v8_lvt    {w 2 l 1 nf 1 topc 0 botc 1 viagt 100} 25024 -331

# feed row, rings on the VDD rail at the top
device MPC7  pfet_01v8_lvt    {w 2 l 0.5 nf 1 topc 0 botc 1 viagt 100} 3473 -4533
device MPC8  pfet_01v8_lvt    {w 2 l 0.5 nf 1 topc 0 botc 1 viagt 100} 3979 -4533
device MPC9  pfet_01v8_lvt    {w 2 l 0.5 nf 1 topc 0 botc 1 viagt 100} 4485 -4533
device DP3   pfet_01v8_lvt    {w 2.7 l 3 nf 1 topc 0 botc 1 viagt 100} 5241 -4603
device MP7b  pfet_01v8_lvt    {w 2.7 l 3 nf 1 topc 0 botc 1 viagt 100} 6247 -4603
device MP7a  pfet_01v8_lvt    {w 2.7 l 3 nf 1 topc 0 botc 1 viagt 100} 7253 -4603
device MP8b  pfet_01v8_lvt    {w 2.5 l 3 nf 2 topc 0 botc 1 viagt 100} 8588 -4583
device MP8a  pfet_01v8_lvt    {w 2.5 l 3 nf 2 topc 0 botc 1 viagt 100} 10252 -4583
device MP9b  pfet_01v8_lvt    {w 5 l 3 nf 1 topc 0 botc 1 viagt 100} 11587 -4833
device MP9a  pfet_01v8_lvt    {w 5 l 3 nf 1 topc 0 botc 1 viagt 100} 12593 -4833
device DP4   pfet_01v8_lvt    {w 5 l 3 nf 1 topc 0 botc 1 viagt 100} 13599 -4833

# first-stage row, rings on the VSS rail at the bottom
device MS5   nfet_01v8        {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100} 3523 -11628
device MS8   nfet_01v8        {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100} 4129 -11628
device MS9   nfet_01v8        {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100} 4735 -11628
device MNB3  nfet_01v8        {w 1 l 2 nf 1 topc 1 botc 0 viagb 100} 5441 -11570
device MNC2  nfet_01v8_lvt    {w 4 l 1 nf 1 topc 1 botc 0 viagb 100} 6147 -11270
device DN1   nfet_01v8_lvt    {w 9 l 4 nf 1 topc 1 botc 0 viagb 100} 7053 -10770
device MN4a  nfet_01v8_lvt    {w 9 l 4 nf 4 topc 1 botc 0 viagb 100} 9546 -10770
device MN1   nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 11839 -11270
device MN4b  nfet_01v8_lvt    {w 9 l 4 nf 4 topc 1 botc 0 viagb 100} 14132 -10770
device DN2   nfet_01v8_lvt    {w 9 l 4 nf 1 topc 1 botc 0 viagb 100} 16625 -10770
device MN5   nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 17631 -11270
device MNC4  nfet_01v8_lvt    {w 8 l 1 nf 1 topc 1 botc 0 viagb 100} 18337 -10870
device MNB1  nfet_01v8_lvt    {w 0.84 l 4 nf 1 topc 1 botc 0 viagb 100} 19243 -11586
device MNB2  nfet_01v8_lvt    {w 0.84 l 4 nf 1 topc 1 botc 0 viagb 100} 20449 -11586
device MN19  nfet_01v8_lvt    {w 4 l 4 nf 1 topc 1 botc 0 viagb 100} 21655 -11270
device DN3   nfet_01v8_lvt    {w 0.5 l 1 nf 1 topc 1 botc 0 viagb 100} 22561 -11620
device MN7a  nfet_01v8_lvt    {w 0.5 l 1 nf 4 topc 1 botc 0 viagb 100} 23554 -11620
device MN6   nfet_01v8_lvt    {w 0.5 l 1 nf 1 topc 1 botc 0 viagb 100} 24547 -11620
device MN7e  nfet_01v8_lvt    {w 0.5 l 1 nf 4 topc 1 botc 0 viagb 100} 25540 -11620
device DN4   nfet_01v8_lvt    {w 0.5 l 1 nf 1 topc 1 botc 0 viagb 100} 26533 -11620

# loop row
device MN2a  nfet_01v8        {w 4 l 2 nf 8 topc 1 botc 0 viagb 100} 5226 -15306
device MS3a  nfet_01v8        {w 4 l 2 nf 3 topc 1 botc 0 viagb 100} 8093 -15306
device RB    res_high_po_0p35 {l 10 nx 32 snake 1 viagb 100} 17745 -14719
device MN8   nfet_01v8        {w 8 l 2 nf 4 topc 1 botc 0 viagb 100} 23283 -14906
device MN9a  nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 24776 -15306
device MN9b  nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 25582 -15306
device MN9c  nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 26388 -15306
device MN9d  nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 27194 -15306
device MN10  nfet_01v8_lvt    {w 1 l 1 nf 1 topc 1 botc 0 viagb 100} 27900 -15606
device MS10  nfet_01v8        {w 0.42 l 1 nf 1 topc 1 botc 0 viagb 100} 9800 -15664

# sink and second-stage row
device DN5   nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 3623 -18038
device MN11a nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 4429 -18038
device MN17a nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 5235 -18038
device MN11b nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 6041 -18038
device MN14a nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 6847 -18038
device MN17b nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 7653 -18038
device MN11c nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 8459 -18038
device MN17c nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 9265 -18038
device MN11d nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 10071 -18038
device DN6   nfet_01v8        {w 4 l 2 nf 1 topc 1 botc 0 viagb 100} 10877 -18038
device DN7   nfet_01v8_lvt    {w 2.7 l 3 nf 1 topc 1 botc 0 viagb 100} 11783 -18168
device MN13a nfet_01v8_lvt    {w 2.7 l 3 nf 4 topc 1 botc 0 viagb 100} 13776 -18168
device MN12  nfet_01v8        {w 0.42 l 0.6 nf 9 topc 1 botc 0 viagb 100} 16241 -18396
device MN13b nfet_01v8_lvt    {w 2.7 l 3 nf 4 topc 1 botc 0 viagb 100} 18706 -18168
device DN8   nfet_01v8_lvt    {w 2.7 l 3 nf 1 topc 1 botc 0 viagb 100} 20699 -18168

# output row
device DN9   nfet_01v8        {w 0.42 l 2 nf 1 topc 1 botc 0 viagb 100} 3623 -21538
device MN15a nfet_01v8        {w 0.42 l 2 nf 3 topc 1 botc 0 viagb 100} 4887 -21538
device MN16  nfet_01v8_lvt    {w 2.7 l 1 nf 9 topc 1 botc 0 viagb 100} 7083 -21310
device MN15b nfet_01v8        {w 0.42 l 2 nf 3 topc 1 botc 0 viagb 100} 9279 -21538
device DN10  nfet_01v8        {w 0.42 l 2 nf 1 topc 1 botc 0 viagb 100} 10543 -21538
device MNC5  nfet_01v8_lvt    {w 8 l 0.5 nf 2 topc 1 botc 0 viagb 100} 11278 -20780
device MN18  nfet_01v8_lvt    {w 5 l 5 nf 1 topc 1 botc 0 viagb 100} 12313 -21080

# one n-well under each p row
wire nwell 3227 -1915 25320 53
wire nwell 3227 -5517 14095 -4149

# VDD
wire metal1 3371 -95 3417 0
wire metal1 11395 -95 11441 0
wire metal1 13401 -95 13447 0
wire metal1 14207 -95 14253 0
wire metal1 17465 -95 17511 0
wire metal1 17813 -95 17859 0
wire metal1 18071 -95 18117 0
gate_riser 17965 -559 -2112
wire metal1 18419 -95 18465 0
wire metal1 19025 -95 19071 0
wire metal1 19631 -95 19677 0
wire metal1 20237 -95 20283 0
wire metal1 20495 -95 20541 0
gate_riser 20389 -559 -2112
wire metal1 4889 -4297 4935 -4202
wire metal1 5547 -4297 5593 -4202
gate_riser 5241 -4901 -5714
wire metal1 5895 -4297 5941 -4202
wire metal1 7907 -4297 7953 -4202
wire metal1 9223 -4297 9269 -4202
wire metal1 11235 -4297 11281 -4202
wire metal1 13247 -4297 13293 -4202
wire metal1 13905 -4297 13951 -4202
gate_riser 13599 -5361 -5714
drain_riser 18466 -10137 -9494
drain_riser 11278 -20047 -19604
wire metal3 480 -2142 20429 -2082
wire metal3 480 -5744 13639 -5684
wire metal3 480 -9524 18506 -9464
wire metal3 480 -19634 11318 -19574
wire metal1 480 -23 25267 23
via1 520 0
wire metal1 480 -4225 14162 -4179
via1 520 -4202
wire metal2 490 -19644 550 40
via2 520 -2112
via2 520 -5714
via2 520 -9494
via2 520 -19604

# st1
drain_riser 5052 -143 -2502
drain_riser 5400 -143 -2502
wire metal3 5012 -2532 5440 -2472

# nb
gate_riser 4223 -243 -3542
gate_riser 6229 -243 -3542
gate_riser 8235 -243 -3542
gate_riser 10241 -243 -3542
drain_riser 21024 -859 -3542
gate_riser 5441 -11446 -7804
wire metal1 7863 -9869 11229 -9823
gate_riser 9975 -9846 -7804
wire metal1 11643 -10869 12091 -10823
wire metal1 12045 -10901 12091 -10869
gate_riser 11839 -10846 -7804
wire metal1 12449 -9869 15815 -9823
gate_riser 14561 -9846 -7804
gate_riser 17631 -10846 -7804
wire metal1 3427 -14905 7025 -14859
gate_riser 5455 -14882 -12316
wire metal1 7439 -14905 8747 -14859
gate_riser 8093 -14882 -12316
wire metal1 22400 -14105 24166 -14059
gate_riser 23512 -14082 -12316
gate_riser 24776 -14882 -12316
gate_riser 25582 -14882 -12316
gate_riser 26388 -14882 -12316
gate_riser 27194 -14882 -12316
wire metal3 1760 -3572 21064 -3512
wire metal3 1760 -7834 17671 -7774
wire metal3 1760 -12346 27234 -12286
wire metal2 1770 -12356 1830 -3502
via2 1800 -3542
via2 1800 -7804
via2 1800 -12316

# st2
drain_riser 7058 -143 -2632
drain_riser 7406 -143 -2632
wire metal3 7018 -2662 7446 -2602

# st3
drain_riser 9064 -143 -2762
drain_riser 9412 -143 -2762
wire metal3 9024 -2792 9452 -2732

# st
drain_riser 11070 -143 -3282
gate_riser 3523 -11562 -8584
gate_riser 4129 -11562 -8584
gate_riser 4735 -11562 -8584
drain_riser 7864 -14973 -12446
drain_riser 8780 -14973 -12446
wire metal3 1280 -3312 11110 -3252
wire metal3 1280 -8614 4775 -8554
wire metal3 1280 -12476 8820 -12416
wire metal2 1290 -12486 1350 -3242
via2 1320 -3282
via2 1320 -8584
via2 1320 -12446

# pcas
wire metal1 11451 -266 13099 -220
wire metal1 13053 -220 13099 -179
gate_riser 12247 -243 -2372
wire metal1 20899 -982 21312 -936
gate_riser 21282 -959 -2372
wire metal1 3427 -4784 3682 -4738
gate_riser 3652 -4761 -5974
wire metal1 3933 -4784 4188 -4738
gate_riser 4158 -4761 -5974
wire metal1 4439 -4784 4694 -4738
gate_riser 4664 -4761 -5974
drain_riser 4258 -11653 -9234
drain_riser 5670 -11537 -9234
wire metal3 320 -2402 21322 -2342
wire metal3 320 -6004 4704 -5944
wire metal3 320 -9264 5710 -9204
wire metal2 330 -9274 390 -2332
via2 360 -2372
via2 360 -5974
via2 360 -9234

# ncas
drain_riser 13882 -227 -3672
gate_riser 6147 -10846 -8064
gate_riser 18337 -10046 -8064
wire metal1 18847 -11501 19695 -11455
wire metal1 19649 -11533 19695 -11501
gate_riser 19243 -11478 -8064
gate_riser 21655 -10846 -8064
wire metal1 11153 -19979 11566 -19933
gate_riser 11536 -19956 -19344
wire metal3 2880 -3702 13922 -3642
wire metal3 2880 -8094 21695 -8034
wire metal3 2880 -19374 11576 -19314
wire metal2 2890 -19384 2950 -3632
via2 2920 -3672
via2 2920 -8064
via2 2920 -19344

# pbias
gate_riser 13653 -327 -2242
gate_riser 15859 -1759 -2242
gate_riser 18571 -559 -2242
wire metal1 19081 -582 19329 -536
wire metal1 19283 -536 19329 -495
gate_riser 19177 -559 -2242
gate_riser 19783 -559 -2242
gate_riser 25024 -559 -2242
gate_riser 6247 -4901 -5844
gate_riser 7253 -4901 -5844
wire metal1 7963 -4884 9213 -4838
gate_riser 8917 -4861 -5844
wire metal1 9627 -4884 10877 -4838
gate_riser 10581 -4861 -5844
gate_riser 11587 -5361 -5844
gate_riser 12593 -5361 -5844
drain_riser 3652 -11653 -9364
drain_riser 6276 -10937 -9364
wire metal3 160 -2272 25064 -2212
wire metal3 160 -5874 12633 -5814
wire metal3 160 -9394 6316 -9334
wire metal2 170 -9404 230 -2202
via2 200 -2242
via2 200 -5844
via2 200 -9364

# rt
drain_riser 18700 -459 -2892
drain_riser 22889 -699 -2892
drain_riser 24895 -459 -2892
wire metal3 18660 -2922 24935 -2862

# p1
drain_riser 19912 -459 -3022
drain_riser 20866 -859 -3022
drain_riser 21182 -859 -3022
wire metal3 19872 -3052 21222 -2992

# rd
via1 24547 -699
wire metal2 24517 -14973 24577 -699
wire metal1 23071 -11569 26023 -11523
wire metal1 24653 -11601 24699 -11569
via1 24547 -11546
via1 24547 -14973

# vref
gate_riser 23718 -799 -3802
drain_riser 4864 -11653 -7674
drain_riser 5464 -17705 -16222
drain_riser 7882 -17705 -16222
drain_riser 9494 -17705 -16222
drain_riser 5922 -21107 -19084
drain_riser 6438 -21107 -19084
drain_riser 6954 -21107 -19084
drain_riser 7470 -21107 -19084
drain_riser 7986 -21107 -19084
wire metal3 1600 -3832 23758 -3772
wire metal3 1600 -7704 4904 -7644
wire metal3 1600 -16252 9534 -16192
wire metal3 1600 -19114 8026 -19054
wire metal2 1610 -19124 1670 -3762
via2 1640 -3802
via2 1640 -7674
via2 1640 -16222
via2 1640 -19084

# c7
drain_riser 3394 -4661 -6104
drain_riser 7582 -4801 -6104
wire metal3 3354 -6134 7622 -6074

# ns
drain_riser 3552 -4661 -7014
wire metal1 4233 -17637 4681 -17591
wire metal1 4635 -17669 4681 -17637
gate_riser 4429 -17614 -16092
gate_riser 5235 -17614 -16092
gate_riser 6041 -17614 -16092
gate_riser 6847 -17614 -16092
gate_riser 7653 -17614 -16092
gate_riser 8459 -17614 -16092
gate_riser 9265 -17614 -16092
gate_riser 10071 -17614 -16092
wire metal3 2400 -7044 3592 -6984
wire metal3 2400 -16122 10111 -16062
wire metal2 2410 -16132 2470 -6974
via2 2440 -7014
via2 2440 -16092

# c8
drain_riser 3900 -4661 -6234
drain_riser 10252 -4761 -6234
wire metal3 3860 -6264 10292 -6204

# nb2
drain_riser 4058 -4661 -7144
wire metal1 12493 -17897 15059 -17851
gate_riser 14105 -17874 -16612
wire metal1 15473 -18353 17172 -18307
wire metal1 15595 -18385 15641 -18353
wire metal1 15951 -18385 15997 -18353
wire metal1 16307 -18385 16353 -18353
wire metal1 16663 -18385 16709 -18353
wire metal1 17019 -18385 17065 -18353
gate_riser 17142 -18330 -16612
wire metal1 17423 -17897 19989 -17851
gate_riser 19035 -17874 -16612
wire metal3 2560 -7174 4098 -7114
wire metal3 2560 -16642 19075 -16582
wire metal2 2570 -16652 2630 -7104
via2 2600 -7144
via2 2600 -16612

# c9
drain_riser 4406 -4661 -6364
drain_riser 12922 -5261 -6364
wire metal3 4366 -6394 12962 -6334

# nb3
drain_riser 4564 -4661 -7274
wire metal1 4233 -21495 5597 -21449
wire metal1 4635 -21527 4681 -21495
wire metal1 5551 -21527 5597 -21495
gate_riser 4887 -21472 -18954
wire metal1 5955 -21039 8211 -20993
gate_riser 7083 -21016 -18954
wire metal1 8625 -21495 9989 -21449
wire metal1 9027 -21527 9073 -21495
wire metal1 9943 -21527 9989 -21495
gate_riser 9279 -21472 -18954
gate_riser 12313 -20556 -18954
wire metal3 2720 -7304 4604 -7244
wire metal3 2720 -18984 12353 -18924
wire metal2 2730 -18994 2790 -7234
via2 2760 -7274
via2 2760 -18954

# f7
drain_riser 6576 -4801 -6494
drain_riser 6924 -4801 -6494
wire metal3 6536 -6524 6964 -6464

# f8
drain_riser 8588 -4761 -6624
drain_riser 9594 -4761 -6624
drain_riser 10910 -4761 -6624
wire metal3 8548 -6654 10950 -6594

# f9
drain_riser 11916 -5261 -6754
drain_riser 12264 -5261 -6754
wire metal3 11876 -6784 12304 -6724

# VSS
wire metal1 3371 -11796 3417 -11701
wire metal1 3977 -11796 4023 -11701
wire metal1 5189 -11796 5235 -11701
wire metal1 6601 -11796 6647 -11701
wire metal1 7459 -11796 7505 -11701
gate_riser 7053 -9846 -9104
wire metal1 11587 -11796 11633 -11701
wire metal1 16173 -11796 16219 -11701
wire metal1 17031 -11796 17077 -11701
gate_riser 16625 -9846 -9104
wire metal1 17379 -11796 17425 -11701
wire metal1 19997 -11796 20043 -11701
wire metal1 21203 -11796 21249 -11701
wire metal1 22061 -11796 22107 -11701
wire metal1 22409 -11796 22455 -11701
wire metal1 22667 -11796 22713 -11701
gate_riser 22561 -11546 -9104
wire metal1 26381 -11796 26427 -11701
wire metal1 26639 -11796 26685 -11701
gate_riser 26533 -11546 -9104
wire metal1 7383 -15832 7429 -15737
wire metal1 8299 -15832 8345 -15737
head 20318 -15502
wire metal1 20288 -15855 20348 -15379
wire metal1 22344 -15832 22390 -15737
wire metal1 23260 -15832 23306 -15737
wire metal1 24176 -15832 24222 -15737
wire metal1 27400 -15832 27446 -15737
wire metal1 28006 -15832 28052 -15737
wire metal1 3371 -18564 3417 -18469
wire metal1 3829 -18564 3875 -18469
gate_riser 3623 -17614 -17262
wire metal1 4983 -18564 5029 -18469
wire metal1 6595 -18564 6641 -18469
wire metal1 7401 -18564 7447 -18469
wire metal1 9013 -18564 9059 -18469
wire metal1 9819 -18564 9865 -18469
wire metal1 10625 -18564 10671 -18469
wire metal1 11083 -18564 11129 -18469
gate_riser 10877 -17614 -17262
wire metal1 11431 -18564 11477 -18469
wire metal1 12089 -18564 12135 -18469
gate_riser 11783 -17874 -17262
wire metal1 20347 -18564 20393 -18469
wire metal1 21005 -18564 21051 -18469
gate_riser 20699 -17874 -17262
wire metal1 3371 -21706 3417 -21611
wire metal1 3829 -21706 3875 -21611
gate_riser 3623 -21472 -19474
wire metal1 10291 -21706 10337 -21611
wire metal1 10749 -21706 10795 -21611
gate_riser 10543 -21472 -19474
wire metal1 11761 -21706 11807 -21611
wire metal1 12819 -21706 12865 -21611
wire metal3 640 -3182 25120 -3122
wire metal3 640 -6914 14202 -6854
wire metal3 640 -9134 26573 -9074
wire metal3 640 -13386 20626 -13326
wire metal3 640 -17292 21302 -17232
wire metal3 640 -19504 13116 -19444
wire metal1 640 -11819 26776 -11773
via1 680 -11796
wire metal1 640 -15855 28143 -15809
via1 680 -15832
wire metal1 640 -18587 21262 -18541
via1 680 -18564
wire metal1 640 -21729 13076 -21683
via1 680 -21706
wire metal2 650 -21746 710 -3112
via2 680 -3152
via2 680 -6884
via2 680 -9104
via2 680 -13356
via2 680 -17262
via2 680 -19474

# n2
drain_riser 6018 -10937 -7934
drain_riser 3852 -14973 -12186
drain_riser 4768 -14973 -12186
drain_riser 5684 -14973 -12186
drain_riser 6600 -14973 -12186
wire metal3 1440 -7964 6058 -7904
wire metal3 1440 -12216 6640 -12156
wire metal2 1450 -12226 1510 -7894
via2 1480 -7934
via2 1480 -12186

# v1
drain_riser 7830 -9937 -8194
drain_riser 9546 -9937 -8194
drain_riser 11262 -9937 -8194
drain_riser 12416 -9937 -8194
drain_riser 14132 -9937 -8194
drain_riser 15848 -9937 -8194
drain_riser 17860 -10937 -8194
drain_riser 15440 -18421 -16742
drain_riser 15796 -18421 -16742
drain_riser 16152 -18421 -16742
drain_riser 16508 -18421 -16742
drain_riser 16864 -18421 -16742
wire metal3 2080 -8224 17900 -8164
wire metal3 2080 -16772 16904 -16712
wire metal2 2090 -16782 2150 -8154
via2 2120 -8194
via2 2120 -16742

# n4
drain_riser 8688 -9937 -8324
drain_riser 10404 -9937 -8324
drain_riser 13274 -9937 -8324
drain_riser 14990 -9937 -8324
drain_riser 18208 -10137 -8324
drain_riser 13118 -17965 -16482
drain_riser 14434 -17965 -16482
drain_riser 18048 -17965 -16482
drain_riser 19364 -17965 -16482
wire metal3 1920 -8354 18248 -8294
wire metal3 1920 -16512 19404 -16452
wire metal2 1930 -16522 1990 -8284
via2 1960 -8324
via2 1960 -16482

# nd1
drain_riser 18814 -11569 -8454
wire metal1 20053 -11501 20901 -11455
wire metal1 20855 -11533 20901 -11501
gate_riser 20449 -11478 -8454
wire metal3 18774 -8484 20489 -8424

# rn
drain_riser 23038 -11637 -8714
drain_riser 23554 -11637 -8714
drain_riser 24070 -11637 -8714
drain_riser 24418 -11637 -8714
drain_riser 25024 -11637 -8714
drain_riser 25540 -11637 -8714
drain_riser 26056 -11637 -8714
drain_riser 22825 -14173 -8714
drain_riser 23741 -14173 -13096
wire metal3 22785 -8744 26096 -8684
wire metal3 22785 -13126 23781 -13066
via2 22825 -13096

# ready_n
drain_riser 23296 -11637 -8974
drain_riser 23812 -11637 -8974
drain_riser 25282 -11637 -8974
drain_riser 25798 -11637 -8974
drain_riser 25153 -459 -13226
via2 25153 -8974
gate_riser 27900 -15482 -13226
wire metal3 23256 -9004 25838 -8944
wire metal3 25118 -9009 25317 -8939
wire metal3 25113 -13256 27940 -13196

# rs
drain_riser 3394 -14973 -12056
drain_riser 4310 -14973 -12056
drain_riser 5226 -14973 -12056
drain_riser 6142 -14973 -12056
drain_riser 7058 -14973 -12056
head 15172 -15502
gate_riser 15172 -15502 -12056
wire metal3 3354 -12086 15212 -12026

# rh1
drain_riser 25005 -14973 -12576
drain_riser 25353 -14973 -12576
wire metal3 24965 -12606 25393 -12546

# rh
drain_riser 25811 -14973 -12836
drain_riser 26159 -14973 -12836
drain_riser 27771 -15573 -12836
wire metal3 25771 -12866 27811 -12806

# rh3
drain_riser 26617 -14973 -12966
drain_riser 26965 -14973 -12966
wire metal3 26577 -12996 27005 -12936

# n11a
drain_riser 4200 -17705 -16872
drain_riser 6270 -17705 -16872
wire metal3 4160 -16902 6310 -16842

# n11b
drain_riser 5812 -17705 -17002
drain_riser 8688 -17705 -17002
wire metal3 5772 -17032 8728 -16972

# v2
drain_riser 7076 -17705 -16352
drain_riser 12460 -17965 -16352
drain_riser 13776 -17965 -16352
drain_riser 15092 -17965 -16352
drain_riser 17390 -17965 -16352
drain_riser 18706 -17965 -16352
drain_riser 20022 -17965 -16352
drain_riser 4200 -21563 -18824
drain_riser 5116 -21563 -18824
drain_riser 8592 -21563 -18824
drain_riser 9508 -21563 -18824
wire metal3 2240 -16382 20062 -16322
wire metal3 2240 -18854 9548 -18794
wire metal2 2250 -18864 2310 -16312
via2 2280 -16352
via2 2280 -18824

# n11c
drain_riser 8230 -17705 -17132
drain_riser 10300 -17705 -17132
wire metal3 8190 -17162 10340 -17102

# n5
drain_riser 6180 -21107 -19214
drain_riser 6696 -21107 -19214
drain_riser 7212 -21107 -19214
drain_riser 7728 -21107 -19214
drain_riser 8244 -21107 -19214
drain_riser 11120 -20047 -19214
drain_riser 11436 -20047 -19214
wire metal3 6140 -19244 11476 -19184

# vclamp: the source of MS9 down to the diode MS10 in the loop row
drain_riser 4606 -11653 -12700
drain_riser 9671 -15689 -12700
gate_riser 9800 -15598 -12700
wire metal3 4576 -12730 9835 -12670
wire metal3 9636 -12735 9835 -12665
wire metal1 9906 -15832 9952 -15737

# ports
port_label VDD metal1 720 0
port_label VSS metal1 880 -21706
port_label vref metal2 1640 -11378
port_label pbias metal2 200 -5738
port_label ready_n metal2 25153 -6000

drc check
drc catchup
puts "magic drc: [drc list count total]"

eval writeall force [lsort -unique $made] monrail_reference
gds write monrail_reference.gds
quit -noprompt
