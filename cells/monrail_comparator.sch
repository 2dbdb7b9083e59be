v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -900 0 0 {name=p1 lab=VDD}
C {iopin.sym} -600 -870 0 0 {name=p2 lab=VSS}
C {ipin.sym} -600 -840 0 0 {name=p3 lab=vdiv}
C {ipin.sym} -600 -810 0 0 {name=p4 lab=vref}
C {ipin.sym} -600 -780 0 0 {name=p5 lab=pbias}
C {opin.sym} -600 -750 0 0 {name=p6 lab=cs_out}
T {tail} -20 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -850 0 0 {name=MT1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -880 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -850 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -820 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -850 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -850 0 0 {name=MT2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -880 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -850 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -820 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -850 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -850 0 0 {name=MT3 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -880 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -850 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -820 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 -850 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -850 0 0 {name=MT4 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -880 0 1 {name=l13 lab=VDD}
C {lab_pin.sym} 580 -850 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 620 -820 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 620 -850 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 -850 0 0 {name=MT5 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 -880 0 1 {name=l17 lab=VDD}
C {lab_pin.sym} 780 -850 0 0 {name=l18 lab=pbias}
C {lab_pin.sym} 820 -820 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 820 -850 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 -850 0 0 {name=MT6 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 -880 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 980 -850 0 0 {name=l22 lab=pbias}
C {lab_pin.sym} 1020 -820 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1020 -850 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -850 0 0 {name=MT7 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 1180 -850 0 0 {name=l26 lab=pbias}
C {lab_pin.sym} 1220 -820 0 1 {name=l27 lab=tail}
C {lab_pin.sym} 1220 -850 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -850 0 0 {name=MT8 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 1 {name=l29 lab=VDD}
C {lab_pin.sym} 1380 -850 0 0 {name=l30 lab=pbias}
C {lab_pin.sym} 1420 -820 0 1 {name=l31 lab=tail}
C {lab_pin.sym} 1420 -850 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 -850 0 0 {name=MT9 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 -880 0 1 {name=l33 lab=VDD}
C {lab_pin.sym} 1580 -850 0 0 {name=l34 lab=pbias}
C {lab_pin.sym} 1620 -820 0 1 {name=l35 lab=tail}
C {lab_pin.sym} 1620 -850 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1800 -850 0 0 {name=MT10 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1820 -880 0 1 {name=l37 lab=VDD}
C {lab_pin.sym} 1780 -850 0 0 {name=l38 lab=pbias}
C {lab_pin.sym} 1820 -820 0 1 {name=l39 lab=tail}
C {lab_pin.sym} 1820 -850 0 1 {name=l40 lab=VDD}
T {pbias unit copies, IC 0.45, 211 nA each at tt; L 1 because a low-VT copy at L 0.35 conducts with its gate at VDD at ff 85 C} 2020 -900 0 0 0.2 0.2 {}
T {ten units: the pair current slews the loads' gates, and ten answer a step of 9 % of vref within 0.5 us at ss_cold (475 ns extracted)} 2020 -870 0 0 0.2 0.2 {}
T {at 1.40 V ss -40 C the tail sits at 1.20 V, leaving 0.2 V across a unit} 2020 -840 0 0 0.2 0.2 {}
T {input pair, ABBA} -20 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -550 0 0 {name=MPA1 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l41 lab=tail}
C {lab_pin.sym} -20 -550 0 0 {name=l42 lab=vdiv}
C {lab_pin.sym} 20 -520 0 1 {name=l43 lab=outa}
C {lab_pin.sym} 20 -550 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -550 0 0 {name=MPB1 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -580 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 180 -550 0 0 {name=l46 lab=vref}
C {lab_pin.sym} 220 -520 0 1 {name=l47 lab=outb}
C {lab_pin.sym} 220 -550 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -550 0 0 {name=MPB2 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -580 0 1 {name=l49 lab=tail}
C {lab_pin.sym} 380 -550 0 0 {name=l50 lab=vref}
C {lab_pin.sym} 420 -520 0 1 {name=l51 lab=outb}
C {lab_pin.sym} 420 -550 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -550 0 0 {name=MPA2 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l53 lab=tail}
C {lab_pin.sym} 580 -550 0 0 {name=l54 lab=vdiv}
C {lab_pin.sym} 620 -520 0 1 {name=l55 lab=outa}
C {lab_pin.sym} 620 -550 0 1 {name=l56 lab=VDD}
T {IC 3.5, 0.53 uA each at a trip; VSG 0.84 V with the whole tail in one side at 1.40 V ss -40 C} 820 -600 0 0 0.2 0.2 {}
T {L 8: the drains differ by about 0.5 V at each trip, and a shorter pair conducts more on the low side, which cancels the hysteresis at ff 85 C} 820 -570 0 0 0.2 0.2 {}
T {loads, cross-quad, two devices in series each} -20 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MDA1 W=4.1 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l57 lab=outa}
C {lab_pin.sym} -20 -250 0 0 {name=l58 lab=outa}
C {lab_pin.sym} 20 -220 0 1 {name=l59 lab=da}
C {lab_pin.sym} 20 -250 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MDA2 W=4.1 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l61 lab=da}
C {lab_pin.sym} -20 -50 0 0 {name=l62 lab=outa}
C {lab_pin.sym} 20 -20 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 20 -50 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MXA1 W=4.265 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l65 lab=outa}
C {lab_pin.sym} 180 -250 0 0 {name=l66 lab=outb}
C {lab_pin.sym} 220 -220 0 1 {name=l67 lab=xa}
C {lab_pin.sym} 220 -250 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=MXA2 W=4.265 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l69 lab=xa}
C {lab_pin.sym} 180 -50 0 0 {name=l70 lab=outb}
C {lab_pin.sym} 220 -20 0 1 {name=l71 lab=VSS}
C {lab_pin.sym} 220 -50 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MXB1 W=4.265 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l73 lab=outb}
C {lab_pin.sym} 380 -250 0 0 {name=l74 lab=outa}
C {lab_pin.sym} 420 -220 0 1 {name=l75 lab=xb}
C {lab_pin.sym} 420 -250 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=MXB2 W=4.265 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l77 lab=xb}
C {lab_pin.sym} 380 -50 0 0 {name=l78 lab=outa}
C {lab_pin.sym} 420 -20 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 420 -50 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=MDB1 W=4.1 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l81 lab=outb}
C {lab_pin.sym} 580 -250 0 0 {name=l82 lab=outb}
C {lab_pin.sym} 620 -220 0 1 {name=l83 lab=db}
C {lab_pin.sym} 620 -250 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=MDB2 W=4.1 L=7.75 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l85 lab=db}
C {lab_pin.sym} 580 -50 0 0 {name=l86 lab=outb}
C {lab_pin.sym} 620 -20 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 620 -50 0 1 {name=l88 lab=VSS}
T {diode W 4.1, cross W 4.265 (beta 1.040), each two L 7.75 in series: 64 and 66 um2, as much gate as the assertion time allows} 820 -300 0 0 0.2 0.2 {}
T {IC 7.9 to 8.3 at 1.07 uA, the side current that a diode and the opposite cross device carry at a trip; the high side sits at 0.60 to 0.61 V at 1.54 V, 0.39 V under the tail at ff 85 C} 820 -270 0 0 0.2 0.2 {}
T {not IC 16: the high side then sat at 0.72 V at ff 85 C, the pair's device on it ran short of drain voltage and the hysteresis there fell to 0.6 of tt} 820 -240 0 0 0.2 0.2 {}
T {budget at VDD: 35 mV nominal, +-7 mV over process and temperature, +-8 mV for 3.5 sigma of mismatch} 820 -210 0 0 0.2 0.2 {}
T {at 1.54 V: 9.0 to 10.3 mV over process and temperature; ten seeds at -40 and 85 C give 6.5 to 11.0 mV (sigma 1.3 to 1.45 mV)} 820 -180 0 0 0.2 0.2 {}
T {common-source stage} 2580 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2600 -850 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -880 0 1 {name=l89 lab=VDD}
C {lab_pin.sym} 2580 -850 0 0 {name=l90 lab=pbias}
C {lab_pin.sym} 2620 -820 0 1 {name=l91 lab=cs_out}
C {lab_pin.sym} 2620 -850 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2800 -850 0 0 {name=ML2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -880 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 2780 -850 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 2820 -820 0 1 {name=l95 lab=cs_out}
C {lab_pin.sym} 2820 -850 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3000 -850 0 0 {name=ML3 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3020 -880 0 1 {name=l105 lab=VDD}
C {lab_pin.sym} 2980 -850 0 0 {name=l106 lab=pbias}
C {lab_pin.sym} 3020 -820 0 1 {name=l107 lab=cs_out}
C {lab_pin.sym} 3020 -850 0 1 {name=l108 lab=VDD}
T {pbias unit copies, 630 nA pull-up; it conducts only while MCS is on, so it adds no standby current} 3220 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2600 -550 0 0 {name=MCS W=9 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2620 -580 0 1 {name=l97 lab=cs_out}
C {lab_pin.sym} 2580 -550 0 0 {name=l98 lab=outa}
C {lab_pin.sym} 2620 -520 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 2620 -550 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2800 -550 0 0 {name=MCD W=9 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2820 -580 0 1 {name=l101 lab=VSS}
C {lab_pin.sym} 2780 -550 0 0 {name=l102 lab=outb}
C {lab_pin.sym} 2820 -520 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2820 -550 0 1 {name=l104 lab=VSS}
T {IC 0.7 at 3.9 uA; with outa high at 1.40 V it sinks 15 uA or more at every corner, against VDD / R of the filter and the pull-up} 3020 -600 0 0 0.2 0.2 {}
T {with the pair in the good state it carries 17 nA at most, 3 mV above the release at ff 85 C; W 9 against three units reads outa at the level that W 6 against two did, and sinks the filter's current sooner after a step} 3020 -570 0 0 0.2 0.2 {}
T {L 1 keeps its gate off the outa slew; a copy of the loads' density at their L about doubles the assertion time} 3020 -540 0 0 0.2 0.2 {}
T {dummy, the same gate load on outb} 2820 -490 0 0 0.2 0.2 {}
