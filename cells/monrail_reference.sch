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
T {bias loop} 0 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -320 0 0 {name=MP2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -350 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -320 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -290 0 1 {name=l3 lab=pbias}
C {lab_pin.sym} 20 -320 0 1 {name=l4 lab=VDD}
T {IC 0.45, 210 nA, diode of the unit, sets pbias;
low-VT for headroom cold, L 1 so that its copies
hold their current at ff 85 C} 40 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -320 0 0 {name=MP1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -350 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 380 -320 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 420 -290 0 1 {name=l7 lab=p1}
C {lab_pin.sym} 420 -320 0 1 {name=l8 lab=VDD}
T {IC 0.43, 200 nA, mirror unit; L 1 like MP2} 440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -200 0 0 {name=MPC1 W=8 L=0.5 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -230 0 1 {name=l9 lab=p1}
C {lab_pin.sym} 380 -200 0 0 {name=l10 lab=pcas}
C {lab_pin.sym} 420 -170 0 1 {name=l11 lab=nb}
C {lab_pin.sym} 420 -200 0 1 {name=l12 lab=VDD}
T {cascode, IC 0.06; holds MP1 at 0.23 to 0.39 V of
VSD, so the loop current no longer follows VDD; L
0.5 because it sets no current} 440 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN1 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=nb}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=nb}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {IC 0.09, 200 nA, weak inversion; L 2 for matching} 440 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -120 0 0 {name=MNC2 W=4 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -150 0 1 {name=l17 lab=pbias}
C {lab_pin.sym} -20 -120 0 0 {name=l18 lab=ncas}
C {lab_pin.sym} 20 -90 0 1 {name=l19 lab=n2}
C {lab_pin.sym} 20 -120 0 1 {name=l20 lab=VSS}
T {cascode, IC 0.08; keeps the drains of MN2a..h off
VDD; L 1, it sets no current} 40 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -960 0 0 0 {name=MN2a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -940 -30 0 1 {name=l21 lab=n2}
C {lab_pin.sym} -980 0 0 0 {name=l22 lab=nb}
C {lab_pin.sym} -940 30 0 1 {name=l23 lab=rs}
C {lab_pin.sym} -940 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -800 0 0 0 {name=MN2b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -780 -30 0 1 {name=l25 lab=n2}
C {lab_pin.sym} -820 0 0 0 {name=l26 lab=nb}
C {lab_pin.sym} -780 30 0 1 {name=l27 lab=rs}
C {lab_pin.sym} -780 0 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -640 0 0 0 {name=MN2c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -620 -30 0 1 {name=l29 lab=n2}
C {lab_pin.sym} -660 0 0 0 {name=l30 lab=nb}
C {lab_pin.sym} -620 30 0 1 {name=l31 lab=rs}
C {lab_pin.sym} -620 0 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -480 0 0 0 {name=MN2d W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -460 -30 0 1 {name=l33 lab=n2}
C {lab_pin.sym} -500 0 0 0 {name=l34 lab=nb}
C {lab_pin.sym} -460 30 0 1 {name=l35 lab=rs}
C {lab_pin.sym} -460 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -320 0 0 0 {name=MN2e W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -300 -30 0 1 {name=l37 lab=n2}
C {lab_pin.sym} -340 0 0 0 {name=l38 lab=nb}
C {lab_pin.sym} -300 30 0 1 {name=l39 lab=rs}
C {lab_pin.sym} -300 0 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -160 0 0 0 {name=MN2f W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -30 0 1 {name=l41 lab=n2}
C {lab_pin.sym} -180 0 0 0 {name=l42 lab=nb}
C {lab_pin.sym} -140 30 0 1 {name=l43 lab=rs}
C {lab_pin.sym} -140 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2g W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l45 lab=n2}
C {lab_pin.sym} -20 0 0 0 {name=l46 lab=nb}
C {lab_pin.sym} 20 30 0 1 {name=l47 lab=rs}
C {lab_pin.sym} 20 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MN2h W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -30 0 1 {name=l49 lab=n2}
C {lab_pin.sym} 140 0 0 0 {name=l50 lab=nb}
C {lab_pin.sym} 180 30 0 1 {name=l51 lab=rs}
C {lab_pin.sym} 180 0 0 1 {name=l52 lab=VSS}
T {IC 0.012, 26 nA each; eight units against MN1 put n
U_T ln 8 across RB, about 200 nA in the loop; L 2
for matching} -960 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -960 160 0 0 {name=RB1 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -960 130 0 1 {name=l53 lab=rs}
C {lab_pin.sym} -960 190 0 1 {name=l54 lab=rb1}
C {lab_pin.sym} -980 160 0 0 {name=l55 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -800 160 0 0 {name=RB2 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -800 130 0 1 {name=l56 lab=rb1}
C {lab_pin.sym} -800 190 0 1 {name=l57 lab=rb2}
C {lab_pin.sym} -820 160 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -640 160 0 0 {name=RB3 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -640 130 0 1 {name=l59 lab=rb2}
C {lab_pin.sym} -640 190 0 1 {name=l60 lab=rb3}
C {lab_pin.sym} -660 160 0 0 {name=l61 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} -480 160 0 0 {name=RB4 W=0.35 L=80 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -480 130 0 1 {name=l62 lab=rb3}
C {lab_pin.sym} -480 190 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} -500 160 0 0 {name=l64 lab=VSS}
T {294 kOhm in four segments; res_high_po keeps its
temperature coefficient in simulation} -960 220 0 0 0.2 0.2 {}
T {cascode bias} 900 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -320 0 0 {name=MPB W=0.42 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 880 -320 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 920 -290 0 1 {name=l67 lab=ncas}
C {lab_pin.sym} 920 -320 0 1 {name=l68 lab=VDD}
T {IC 0.7, 21 nA, a tenth of the unit; L 2 to reach it
at W 0.42} 940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MNB1 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l69 lab=ncas}
C {lab_pin.sym} 880 -200 0 0 {name=l70 lab=ncas}
C {lab_pin.sym} 920 -170 0 1 {name=l71 lab=nd1}
C {lab_pin.sym} 920 -200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -80 0 0 {name=MNB2 W=0.42 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l73 lab=nd1}
C {lab_pin.sym} 880 -80 0 0 {name=l74 lab=nd1}
C {lab_pin.sym} 920 -50 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 -80 0 1 {name=l76 lab=VSS}
T {IC 0.46, two diodes, L 4 for a high VGS at 21 nA:
ncas near 1.0 V (0.91 to 1.08 V over the corners),
so MN4 keeps about 0.4 V of VDS and MNC2 its
headroom at VDD = 1.3 V} 940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -320 0 0 {name=MPB3 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -350 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} 1380 -320 0 0 {name=l78 lab=pcas}
C {lab_pin.sym} 1420 -290 0 1 {name=l79 lab=pcas}
C {lab_pin.sym} 1420 -320 0 1 {name=l80 lab=VDD}
T {IC 7, 51 nA; narrow and L 8 for a VSG well above
that of MPC1, which sets the VSD of MP1} 1440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 -200 0 0 {name=MNB3 W=1 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -230 0 1 {name=l81 lab=pcas}
C {lab_pin.sym} 1380 -200 0 0 {name=l82 lab=nb}
C {lab_pin.sym} 1420 -170 0 1 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 -200 0 1 {name=l84 lab=VSS}
T {IC 0.1, 51 nA, a quarter loop unit; L 2 like MN1} 1440 -160 0 0 0.2 0.2 {}
T {start-up} 2000 -460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -320 0 0 {name=MS1 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -350 0 1 {name=l85 lab=VDD}
C {lab_pin.sym} 1980 -320 0 0 {name=l86 lab=nb}
C {lab_pin.sym} 2020 -290 0 1 {name=l87 lab=st1}
C {lab_pin.sym} 2020 -320 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -200 0 0 {name=MS2 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -230 0 1 {name=l89 lab=st1}
C {lab_pin.sym} 1980 -200 0 0 {name=l90 lab=nb}
C {lab_pin.sym} 2020 -170 0 1 {name=l91 lab=st2}
C {lab_pin.sym} 2020 -200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 -80 0 0 {name=MS6 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -110 0 1 {name=l93 lab=st2}
C {lab_pin.sym} 1980 -80 0 0 {name=l94 lab=nb}
C {lab_pin.sym} 2020 -50 0 1 {name=l95 lab=st3}
C {lab_pin.sym} 2020 -80 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=MS7 W=0.42 L=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 10 0 1 {name=l97 lab=st3}
C {lab_pin.sym} 1980 40 0 0 {name=l98 lab=nb}
C {lab_pin.sym} 2020 70 0 1 {name=l99 lab=st}
C {lab_pin.sym} 2020 40 0 1 {name=l100 lab=VDD}
T {IC 7, 59 nA once running (185 nA at ff 85 C); weak
pull-up of st, four in series because L 8 is the
longest pfet_01v8 that simulates at ss; gated by nb,
so it is strongest while the loop is off} 2040 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -200 0 0 {name=MS3a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -230 0 1 {name=l101 lab=st}
C {lab_pin.sym} 2380 -200 0 0 {name=l102 lab=nb}
C {lab_pin.sym} 2420 -170 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 2420 -200 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 -200 0 0 {name=MS3b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 -230 0 1 {name=l105 lab=st}
C {lab_pin.sym} 2540 -200 0 0 {name=l106 lab=nb}
C {lab_pin.sym} 2580 -170 0 1 {name=l107 lab=VSS}
C {lab_pin.sym} 2580 -200 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 -200 0 0 {name=MS3c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 -230 0 1 {name=l109 lab=st}
C {lab_pin.sym} 2700 -200 0 0 {name=l110 lab=nb}
C {lab_pin.sym} 2740 -170 0 1 {name=l111 lab=VSS}
C {lab_pin.sym} 2740 -200 0 1 {name=l112 lab=VSS}
T {IC 0.09 in saturation; three loop units hold st low
once the loop runs, also at ff 85 C} 2400 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 -380 0 0 {name=MS5 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 -410 0 1 {name=l113 lab=pbias}
C {lab_pin.sym} 2380 -380 0 0 {name=l114 lab=st}
C {lab_pin.sym} 2420 -350 0 1 {name=l115 lab=VSS}
C {lab_pin.sym} 2420 -380 0 1 {name=l116 lab=VSS}
T {switch; kick: pulls pbias down while st is high} 2440 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2700 -380 0 0 {name=MS8 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2720 -410 0 1 {name=l117 lab=pcas}
C {lab_pin.sym} 2680 -380 0 0 {name=l118 lab=st}
C {lab_pin.sym} 2720 -350 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 2720 -380 0 1 {name=l120 lab=VSS}
T {switch; opens MPC1 during the kick, because pcas
floats near VDD while the loop is off} 2740 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -380 0 0 {name=MS9 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -410 0 1 {name=l424 lab=vref}
C {lab_pin.sym} 3080 -380 0 0 {name=l425 lab=st}
C {lab_pin.sym} 3120 -350 0 1 {name=l426 lab=VSS}
C {lab_pin.sym} 3120 -380 0 1 {name=l427 lab=VSS}
T {switch; drains vref during the kick, because the
pair's gate capacitance lifts it with VDD while the loop is off} 3140 -430 0 0 0.2 0.2 {}
T {threshold-difference pair, MN1 is its standard-VT
side} 0 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -960 600 0 0 {name=MN4a W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 570 0 1 {name=l121 lab=n4}
C {lab_pin.sym} -980 600 0 0 {name=l122 lab=nb}
C {lab_pin.sym} -940 630 0 1 {name=l123 lab=vref}
C {lab_pin.sym} -940 600 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 600 0 0 {name=MN4b W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 570 0 1 {name=l125 lab=n4}
C {lab_pin.sym} -820 600 0 0 {name=l126 lab=nb}
C {lab_pin.sym} -780 630 0 1 {name=l127 lab=vref}
C {lab_pin.sym} -780 600 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 600 0 0 {name=MN4c W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 570 0 1 {name=l129 lab=n4}
C {lab_pin.sym} -660 600 0 0 {name=l130 lab=nb}
C {lab_pin.sym} -620 630 0 1 {name=l131 lab=vref}
C {lab_pin.sym} -620 600 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 600 0 0 {name=MN4d W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 570 0 1 {name=l133 lab=n4}
C {lab_pin.sym} -500 600 0 0 {name=l134 lab=nb}
C {lab_pin.sym} -460 630 0 1 {name=l135 lab=vref}
C {lab_pin.sym} -460 600 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 600 0 0 {name=MN4e W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 570 0 1 {name=l137 lab=n4}
C {lab_pin.sym} -340 600 0 0 {name=l138 lab=nb}
C {lab_pin.sym} -300 630 0 1 {name=l139 lab=vref}
C {lab_pin.sym} -300 600 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 600 0 0 {name=MN4f W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 570 0 1 {name=l141 lab=n4}
C {lab_pin.sym} -180 600 0 0 {name=l142 lab=nb}
C {lab_pin.sym} -140 630 0 1 {name=l143 lab=vref}
C {lab_pin.sym} -140 600 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN4g W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l145 lab=n4}
C {lab_pin.sym} -20 600 0 0 {name=l146 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l147 lab=vref}
C {lab_pin.sym} 20 600 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 600 0 0 {name=MN4h W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 570 0 1 {name=l149 lab=n4}
C {lab_pin.sym} 140 600 0 0 {name=l150 lab=nb}
C {lab_pin.sym} 180 630 0 1 {name=l151 lab=vref}
C {lab_pin.sym} 180 600 0 1 {name=l152 lab=VSS}
T {IC 0.055, 23 nA each; eight low-VT followers against
MN1 at 3.5 times its current density. L 3 and W 2.7
set vref to 0.142 V with the PTAT term cancelling
the drift of the VT difference: 0.19 mV from -40 to
85 C at tt, 0.33 mV at ss, 0.94 mV at ff (schematic,
reference alone at 1.8 V)} -960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=MNC4 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l153 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l154 lab=ncas}
C {lab_pin.sym} 420 510 0 1 {name=l155 lab=n4}
C {lab_pin.sym} 420 480 0 1 {name=l156 lab=VSS}
T {cascode, IC 0.04, 184 nA; takes the drain of the
followers off VDD, whose barrier lowering moved vref
by about 7 mV/V; L 1, it sets no current} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN5 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l157 lab=vref}
C {lab_pin.sym} 380 800 0 0 {name=l158 lab=nb}
C {lab_pin.sym} 420 830 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l160 lab=VSS}
T {IC 0.09, 184 nA, loop unit, sinks the follower
current} 440 840 0 0 0.2 0.2 {}
T {line sensitivity of vref from VDD = 1.30 to 1.98 V,
schematic, reference alone on a slow supply ramp:
0.16, 0.20 and 0.15 mV/V at tt, ss -40 C and ff 85 C
with MP1 and MPC1 replaced by an ideal copy of MP2;
0.34, 0.36 and 0.32 mV/V with the real devices
(reference block testbench)} -960 760 0 0 0.2 0.2 {}
T {ready detector: the replica current against a
quarter of a loop unit} 2000 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MP5 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l162 lab=pbias}
C {lab_pin.sym} 2020 630 0 1 {name=l163 lab=rt}
C {lab_pin.sym} 2020 600 0 1 {name=l164 lab=VDD}
T {IC 0.52, 240 nA, one tail unit, L 1 like the tail;
leaves saturation with the tail of the comparator} 2040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 720 0 0 {name=MP6 W=10.7 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l165 lab=rt}
C {lab_pin.sym} 1980 720 0 0 {name=l166 lab=vref}
C {lab_pin.sym} 2020 750 0 1 {name=l167 lab=rd}
C {lab_pin.sym} 2020 720 0 1 {name=l168 lab=VDD}
T {IC 1.1, 216 nA; an input device of the pair at vref,
the same L 8 and current density as the pair (W 16
for 325 nA there), so it starves when the pair does} 2040 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 840 0 0 {name=MN9a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 810 0 1 {name=l169 lab=rd}
C {lab_pin.sym} 1680 840 0 0 {name=l170 lab=nb}
C {lab_pin.sym} 1720 870 0 1 {name=l171 lab=rh1}
C {lab_pin.sym} 1720 840 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 960 0 0 {name=MN9b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 930 0 1 {name=l173 lab=rh1}
C {lab_pin.sym} 1680 960 0 0 {name=l174 lab=nb}
C {lab_pin.sym} 1720 990 0 1 {name=l175 lab=rh}
C {lab_pin.sym} 1720 960 0 1 {name=l176 lab=VSS}
T {IC 0.02, 50 nA; four loop units in series sink a
quarter unit from rd, so the mirror carries only the
replica current above it; L 2 for matching} 1440 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1900 960 0 0 {name=MN10 W=1 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1920 930 0 1 {name=l177 lab=rh}
C {lab_pin.sym} 1880 960 0 0 {name=l178 lab=ready_n}
C {lab_pin.sym} 1920 990 0 1 {name=l179 lab=VSS}
C {lab_pin.sym} 1920 960 0 1 {name=l180 lab=VSS}
T {switch; shorts MN9c and MN9d while ready_n is high,
so the replica must then exceed half a loop unit:
hysteresis that keeps ready_n high through a dip.
A whole unit here left seeds that never released.
Low-VT, so that it closes with ready_n at 0.45 V
(VDD 0.7 V, ss -40 C)} 1940 1000 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 840 0 0 {name=MN6 W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l181 lab=rd}
C {lab_pin.sym} 1980 840 0 0 {name=l182 lab=rd}
C {lab_pin.sym} 2020 870 0 1 {name=l183 lab=rn}
C {lab_pin.sym} 2020 840 0 1 {name=l184 lab=VSS}
T {IC 0.66, 140 nA, diode; low-VT so that rd stays 0.2
V below rt, L 2 for matching} 2040 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 840 0 0 {name=MN7a W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l185 lab=ready_n}
C {lab_pin.sym} 2280 840 0 0 {name=l186 lab=rd}
C {lab_pin.sym} 2320 870 0 1 {name=l187 lab=rn}
C {lab_pin.sym} 2320 840 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 840 0 0 {name=MN7b W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 810 0 1 {name=l189 lab=ready_n}
C {lab_pin.sym} 2440 840 0 0 {name=l190 lab=rd}
C {lab_pin.sym} 2480 870 0 1 {name=l191 lab=rn}
C {lab_pin.sym} 2480 840 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 840 0 0 {name=MN7c W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 810 0 1 {name=l193 lab=ready_n}
C {lab_pin.sym} 2600 840 0 0 {name=l194 lab=rd}
C {lab_pin.sym} 2640 870 0 1 {name=l195 lab=rn}
C {lab_pin.sym} 2640 840 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 840 0 0 {name=MN7d W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2800 810 0 1 {name=l197 lab=ready_n}
C {lab_pin.sym} 2760 840 0 0 {name=l198 lab=rd}
C {lab_pin.sym} 2800 870 0 1 {name=l199 lab=rn}
C {lab_pin.sym} 2800 840 0 1 {name=l200 lab=VSS}
T {IC 0.3; 8:1 with MN6, so the pull-up of the deglitch
cell (0.27 uA at tt) adds only a sixth of a unit to
each trip point: ready_n falls once the replica exceeds
about 0.7 unit and rises below about 0.4 unit} 2300 1080 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1100 0 0 {name=MN8 W=32 L=2 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2220 1070 0 1 {name=l201 lab=rn}
C {lab_pin.sym} 2180 1100 0 0 {name=l202 lab=nb}
C {lab_pin.sym} 2220 1130 0 1 {name=l203 lab=VSS}
C {lab_pin.sym} 2220 1100 0 1 {name=l204 lab=VSS}
T {switch, L 2 like MN1 so its threshold tracks, 8
times its W/L; opens the mirror while the loop is
off, so the start-up kick reads as not ready} 2240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1080 0 0 {name=MN9c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1050 0 1 {name=l400 lab=rh}
C {lab_pin.sym} 1680 1080 0 0 {name=l401 lab=nb}
C {lab_pin.sym} 1720 1110 0 1 {name=l402 lab=rh3}
C {lab_pin.sym} 1720 1080 0 1 {name=l403 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 1200 0 0 {name=MN9d W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 1170 0 1 {name=l404 lab=rh3}
C {lab_pin.sym} 1680 1200 0 0 {name=l405 lab=nb}
C {lab_pin.sym} 1720 1230 0 1 {name=l406 lab=VSS}
C {lab_pin.sym} 1720 1200 0 1 {name=l407 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1000 0 0 {name=MN7e W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l408 lab=ready_n}
C {lab_pin.sym} 2280 1000 0 0 {name=l409 lab=rd}
C {lab_pin.sym} 2320 1030 0 1 {name=l410 lab=rn}
C {lab_pin.sym} 2320 1000 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 1000 0 0 {name=MN7f W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 970 0 1 {name=l412 lab=ready_n}
C {lab_pin.sym} 2440 1000 0 0 {name=l413 lab=rd}
C {lab_pin.sym} 2480 1030 0 1 {name=l414 lab=rn}
C {lab_pin.sym} 2480 1000 0 1 {name=l415 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 1000 0 0 {name=MN7g W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 970 0 1 {name=l416 lab=ready_n}
C {lab_pin.sym} 2600 1000 0 0 {name=l417 lab=rd}
C {lab_pin.sym} 2640 1030 0 1 {name=l418 lab=rn}
C {lab_pin.sym} 2640 1000 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 1000 0 0 {name=MN7h W=1 L=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2800 970 0 1 {name=l420 lab=ready_n}
C {lab_pin.sym} 2760 1000 0 0 {name=l421 lab=rd}
C {lab_pin.sym} 2800 1030 0 1 {name=l422 lab=rn}
C {lab_pin.sym} 2800 1000 0 1 {name=l423 lab=VSS}
