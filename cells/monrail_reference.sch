v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -280 0 0 {name=p2 lab=VSS}
C {opin.sym} -400 -260 0 0 {name=p3 lab=vref}
C {opin.sym} -400 -240 0 0 {name=p4 lab=pbias}
C {opin.sym} -400 -220 0 0 {name=p5 lab=ready_n}
T {bias loop} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=nb}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
T {IC 0.15, 200 nA, mirror unit; L 0.25 for headroom at 1.05 V} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -230 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -200 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -170 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
T {IC 0.15, 200 nA, diode of the unit, sets pbias} 240 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {IC 0.09, 200 nA, weak inversion; L 2 for matching} 40 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN2a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l13 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 220 30 0 1 {name=l15 lab=rs}
C {lab_pin.sym} 220 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=MN2b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -30 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} 340 0 0 0 {name=l18 lab=nb}
C {lab_pin.sym} 380 30 0 1 {name=l19 lab=rs}
C {lab_pin.sym} 380 0 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 0 0 0 {name=MN2c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 -30 0 1 {name=l21 lab=pbias}
C {lab_pin.sym} 500 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} 540 30 0 1 {name=l23 lab=rs}
C {lab_pin.sym} 540 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=MN2d W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 -30 0 1 {name=l25 lab=pbias}
C {lab_pin.sym} 660 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} 700 30 0 1 {name=l27 lab=rs}
C {lab_pin.sym} 700 0 0 1 {name=l28 lab=VSS}
T {IC 0.024, 50 nA each; four units against MN1 put n U_T ln 4 across RB} 200 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 160 0 0 {name=RB1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 130 0 1 {name=l29 lab=rs}
C {lab_pin.sym} 200 190 0 1 {name=l30 lab=rb1}
C {lab_pin.sym} 180 160 0 0 {name=l31 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 360 160 0 0 {name=RB2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 360 130 0 1 {name=l32 lab=rb1}
C {lab_pin.sym} 360 190 0 1 {name=l33 lab=rb2}
C {lab_pin.sym} 340 160 0 0 {name=l34 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 520 160 0 0 {name=RB3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 520 130 0 1 {name=l35 lab=rb2}
C {lab_pin.sym} 520 190 0 1 {name=l36 lab=rb3}
C {lab_pin.sym} 500 160 0 0 {name=l37 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 680 160 0 0 {name=RB4 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 680 130 0 1 {name=l38 lab=rb3}
C {lab_pin.sym} 680 190 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 660 160 0 0 {name=l40 lab=VSS}
T {294 kOhm in four segments; res_high_po keeps its temperature coefficient in simulation} 200 220 0 0 0.2 0.2 {}
T {start-up} 900 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l41 lab=VDD}
C {lab_pin.sym} 880 -200 0 0 {name=l42 lab=nb}
C {lab_pin.sym} 920 -170 0 1 {name=l43 lab=st1}
C {lab_pin.sym} 920 -200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 -80 0 0 {name=MS2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l45 lab=st1}
C {lab_pin.sym} 880 -80 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 920 -50 0 1 {name=l47 lab=st}
C {lab_pin.sym} 920 -80 0 1 {name=l48 lab=VDD}
T {IC 14, 120 nA once running; weak pull-up of st, gated by nb so it is strongest while the loop is off; L 8 is the longest that simulates at ss} 940 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MS3a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -30 0 1 {name=l49 lab=st}
C {lab_pin.sym} 1080 0 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 1120 30 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 1120 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 0 0 0 {name=MS3b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 1 {name=l53 lab=st}
C {lab_pin.sym} 1240 0 0 0 {name=l54 lab=nb}
C {lab_pin.sym} 1280 30 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1280 0 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1420 0 0 0 {name=MS3c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1440 -30 0 1 {name=l57 lab=st}
C {lab_pin.sym} 1400 0 0 0 {name=l58 lab=nb}
C {lab_pin.sym} 1440 30 0 1 {name=l59 lab=VSS}
C {lab_pin.sym} 1440 0 0 1 {name=l60 lab=VSS}
T {IC 0.09 in saturation; three loop units hold st low once the loop runs, also at ff 85 C} 1100 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -200 0 0 {name=MS5 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 -230 0 1 {name=l61 lab=pbias}
C {lab_pin.sym} 1080 -200 0 0 {name=l62 lab=st}
C {lab_pin.sym} 1120 -170 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 1120 -200 0 1 {name=l64 lab=VSS}
T {switch; kick: pulls pbias down while st is high} 1140 -250 0 0 0.2 0.2 {}
T {threshold-difference pair, MN1 is its standard-VT side} 0 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 500 0 0 {name=MN4a W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 470 0 1 {name=l73 lab=VDD}
C {lab_pin.sym} 180 500 0 0 {name=l74 lab=nb}
C {lab_pin.sym} 220 530 0 1 {name=l75 lab=vref}
C {lab_pin.sym} 220 500 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 500 0 0 {name=MN4b W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 470 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 340 500 0 0 {name=l78 lab=nb}
C {lab_pin.sym} 380 530 0 1 {name=l79 lab=vref}
C {lab_pin.sym} 380 500 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 500 0 0 {name=MN4c W=4 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 470 0 1 {name=l81 lab=VDD}
C {lab_pin.sym} 500 500 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 540 530 0 1 {name=l83 lab=vref}
C {lab_pin.sym} 540 500 0 1 {name=l84 lab=VSS}
T {IC 0.08, 67 nA each; three low-VT loop units against MN1: the PTAT term n U_T ln 3 cancels the drift of the VT difference, 0.141 V flat within 0.5 mV from -40 to 85 C} 200 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MN5 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 670 0 1 {name=l89 lab=vref}
C {lab_pin.sym} 180 700 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 220 730 0 1 {name=l91 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l92 lab=VSS}
T {IC 0.09, 200 nA, loop unit, sinks the follower current} 240 740 0 0 0.2 0.2 {}
T {ready detector: current comparator, a replica of the comparator tail and input against half a mirror unit} 900 400 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 500 0 0 {name=MP5 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 470 0 1 {name=l93 lab=VDD}
C {lab_pin.sym} 880 500 0 0 {name=l94 lab=pbias}
C {lab_pin.sym} 920 530 0 1 {name=l95 lab=rt}
C {lab_pin.sym} 920 500 0 1 {name=l96 lab=VDD}
T {IC 0.15, 200 nA, one tail unit; leaves saturation with the tail of the comparator} 940 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 620 0 0 {name=MP6 W=18 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 590 0 1 {name=l97 lab=rt}
C {lab_pin.sym} 880 620 0 0 {name=l98 lab=vref}
C {lab_pin.sym} 920 650 0 1 {name=l99 lab=rd}
C {lab_pin.sym} 920 620 0 1 {name=l100 lab=VDD}
T {IC 0.13, 200 nA; an input device of the pair at vref, same L and current density (W 12 at 135 nA), so it starves when the pair does} 940 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 780 0 0 {name=MN6 W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 750 0 1 {name=l101 lab=rd}
C {lab_pin.sym} 880 780 0 0 {name=l102 lab=rd}
C {lab_pin.sym} 920 810 0 1 {name=l103 lab=rn}
C {lab_pin.sym} 920 780 0 1 {name=l104 lab=VSS}
T {IC 0.28, 200 nA, diode} 940 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 780 0 0 {name=MN7a W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1120 750 0 1 {name=l105 lab=ready_n}
C {lab_pin.sym} 1080 780 0 0 {name=l106 lab=rd}
C {lab_pin.sym} 1120 810 0 1 {name=l107 lab=rn}
C {lab_pin.sym} 1120 780 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1260 780 0 0 {name=MN7b W=1 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 750 0 1 {name=l201 lab=ready_n}
C {lab_pin.sym} 1240 780 0 0 {name=l202 lab=rd}
C {lab_pin.sym} 1280 810 0 1 {name=l203 lab=rn}
C {lab_pin.sym} 1280 780 0 1 {name=l204 lab=VSS}
T {IC 0.12 at the trip, 85 nA each; 2:1 with MN6: sinks twice the replica current against the pull-ups} 1140 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 920 0 0 {name=MN8 W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 890 0 1 {name=l109 lab=rn}
C {lab_pin.sym} 980 920 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 1020 950 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 1020 920 0 1 {name=l112 lab=VSS}
T {switch, L 2 like MN1 so its threshold tracks, and 8 times its W/L at the gate voltage of MN1: about 1.6 uA in saturation against the 600 nA of MN6, MN7a and MN7b; opens the mirror while the loop is off, so the start-up kick reads not ready} 1040 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 500 0 0 {name=MP7a W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 470 0 1 {name=l113 lab=VDD}
C {lab_pin.sym} 1280 500 0 0 {name=l114 lab=pbias}
C {lab_pin.sym} 1320 530 0 1 {name=l115 lab=pu}
C {lab_pin.sym} 1320 500 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1300 620 0 0 {name=MP7b W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1320 590 0 1 {name=l117 lab=pu}
C {lab_pin.sym} 1280 620 0 0 {name=l118 lab=pbias}
C {lab_pin.sym} 1320 650 0 1 {name=l119 lab=ready_n}
C {lab_pin.sym} 1320 620 0 1 {name=l120 lab=VDD}
T {two mirror units in series: 100 nA, half the unit; MP7a shields MP7b from the swing of ready_n} 1340 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 500 0 0 {name=MP8a W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 470 0 1 {name=l121 lab=VDD}
C {lab_pin.sym} 1480 500 0 0 {name=l122 lab=pbias}
C {lab_pin.sym} 1520 530 0 1 {name=l123 lab=k1}
C {lab_pin.sym} 1520 500 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1500 620 0 0 {name=MP8b W=0.42 L=20 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1520 590 0 1 {name=l125 lab=k1}
C {lab_pin.sym} 1480 620 0 0 {name=l126 lab=pbias}
C {lab_pin.sym} 1520 650 0 1 {name=l127 lab=ready_n}
C {lab_pin.sym} 1520 620 0 1 {name=l128 lab=VDD}
T {low-VT keeper, two in series (the kit bins pfet_01v8_lvt up to L 20), gate at pbias: 8 to 46 nA over the corners and -40 to 85 C, at most 0.6 of half a unit, so ready_n rises once the replica falls below 0.3 to 0.5 of its current; still conducts at VDD = 0.7 V, ss -40 C, where the standard-VT units are off} 1500 680 0 0 0.2 0.2 {}
