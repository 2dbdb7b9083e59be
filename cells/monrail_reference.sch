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
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 -320 0 0 {name=MP10 W=8 L=16 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 -350 0 1 {name=l994 lab=VDD}
C {lab_pin.sym} -980 -320 0 0 {name=l995 lab=pbias}
C {lab_pin.sym} -940 -290 0 1 {name=l996 lab=VDD}
C {lab_pin.sym} -940 -320 0 1 {name=l997 lab=VDD}
T {gate capacitor, 0.4 to 1.1 pF from pbias to VDD:
pbias follows a supply step, so the currents of the
loop and of its copies barely dip. Without it, 20 fF
of wire from pbias to VSS delayed the return of vref
after a step to 1.40 V from 0.11 to 0.42 us} -920 -270 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/pfet_01v8_lvt.sym} 900 -320 0 0 {name=MPB W=0.84 L=2 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -350 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 880 -320 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 920 -290 0 1 {name=l67 lab=ncas}
C {lab_pin.sym} 920 -320 0 1 {name=l68 lab=VDD}
T {IC 0.75, 46 nA, a fifth of the unit; L 2 to reach it
at W 0.84. Twice the first value: ncas and its capacitor
MN19 come up with the loop at power-up} 940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -200 0 0 {name=MNB1 W=0.84 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -230 0 1 {name=l69 lab=ncas}
C {lab_pin.sym} 880 -200 0 0 {name=l70 lab=ncas}
C {lab_pin.sym} 920 -170 0 1 {name=l71 lab=nd1}
C {lab_pin.sym} 920 -200 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 -80 0 0 {name=MNB2 W=0.84 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 -110 0 1 {name=l73 lab=nd1}
C {lab_pin.sym} 880 -80 0 0 {name=l74 lab=nd1}
C {lab_pin.sym} 920 -50 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 920 -80 0 1 {name=l76 lab=VSS}
T {IC 0.47, two diodes, L 4 for a high VGS at 46 nA:
ncas near 1.0 V (0.91 to 1.08 V over the corners),
so the followers keep their VDS and MNC2 its
headroom at VDD = 1.3 V} 940 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 160 0 0 {name=MN19 W=4 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 920 130 0 1 {name=l990 lab=VSS}
C {lab_pin.sym} 880 160 0 0 {name=l991 lab=ncas}
C {lab_pin.sym} 920 190 0 1 {name=l992 lab=VSS}
C {lab_pin.sym} 920 160 0 1 {name=l993 lab=VSS}
T {0.13 pF on ncas, the gate of the output cascode
MNC5: it keeps n5 up after a supply step, where the
followers' drains and VDD pull ncas down (without it,
vref took 0.31 us to return at ss -40 C)} 940 200 0 0 0.2 0.2 {}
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
C {lab_pin.sym} 3120 -350 0 1 {name=l426 lab=vclamp}
C {lab_pin.sym} 3120 -380 0 1 {name=l427 lab=VSS}
T {switch; drains vref during the kick, because the
pair's gate capacitance lifts it with VDD while the loop is off} 3140 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3100 -240 0 0 {name=MS10 W=0.42 L=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3120 -270 0 1 {name=l704 lab=vclamp}
C {lab_pin.sym} 3080 -240 0 0 {name=l705 lab=vclamp}
C {lab_pin.sym} 3120 -210 0 1 {name=l706 lab=VSS}
C {lab_pin.sym} 3120 -240 0 1 {name=l707 lab=VSS}
T {diode under MS9: the kick holds vref a VGS up, above vdiv,
so the comparator reads the supply as low until the loop
has settled. Drained to VSS, vref rose through vdiv after
the kick and RST_N was released for 0.18 us at VDD = 1.09 V
on the 100 us ramp at tt (extracted)} 3140 -200 0 0 0.2 0.2 {}
T {ready detector: the replica current against a
quarter of a loop unit} 2000 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 600 0 0 {name=MP5 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l161 lab=VDD}
C {lab_pin.sym} 1980 600 0 0 {name=l162 lab=pbias}
C {lab_pin.sym} 2020 630 0 1 {name=l163 lab=rt}
C {lab_pin.sym} 2020 600 0 1 {name=l164 lab=VDD}
T {IC 0.48, 226 nA, one tail unit, L 1 like the tail;
leaves saturation with the tail of the comparator} 2040 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 3300 600 0 0 {name=MP11 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3320 570 0 1 {name=l700 lab=rt}
C {lab_pin.sym} 3280 600 0 0 {name=l701 lab=pbias}
C {lab_pin.sym} 3320 630 0 1 {name=l702 lab=ready_n}
C {lab_pin.sym} 3320 600 0 1 {name=l703 lab=VDD}
T {steering, W 2 L 1 like MP5: with MP6 it is a pair on the
replica's tail that compares pbias with vref. Off while the
loop runs (pbias 0.6 V or more above vref); once the supply
falls below about 1.0 V at ss -40 C, where the comparator's
loads have no headroom, pbias drops under vref and the tail
current goes into ready_n (20 to 30 nA at 0.7 V). At 0.7 V
the resistor alone lifted ready_n too slowly for the clamp} 3340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 720 0 0 {name=MP6 W=3.2 L=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 690 0 1 {name=l165 lab=rt}
C {lab_pin.sym} 1980 720 0 0 {name=l166 lab=vref}
C {lab_pin.sym} 2020 750 0 1 {name=l167 lab=rd}
C {lab_pin.sym} 2020 720 0 1 {name=l168 lab=VDD}
T {IC 3.7, 226 nA; an input device of the pair at vref, at the
pair's L 8 and current density, so it starves when the pair does.
A side of the pair is W 16 on half of the ten tail units, so W 3.2
for one; one finger, in the pair's model bin} 2040 700 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2000 840 0 0 {name=MN6 W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2020 810 0 1 {name=l181 lab=rd}
C {lab_pin.sym} 1980 840 0 0 {name=l182 lab=rd}
C {lab_pin.sym} 2020 870 0 1 {name=l183 lab=rn}
C {lab_pin.sym} 2020 840 0 1 {name=l184 lab=VSS}
T {IC 0.61, 172 nA, diode; low-VT so that rd stays 0.2
V below rt. W 0.5 L 1: after a dip the charge on rd
keeps the mirror sinking, so its gate area is kept small
(at W 1 L 2 a 10 ns dip to 0.7 V asserted 0.3 us later
at ss -40 C)} 2040 880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 840 0 0 {name=MN7a W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 810 0 1 {name=l185 lab=ready_n}
C {lab_pin.sym} 2280 840 0 0 {name=l186 lab=rd}
C {lab_pin.sym} 2320 870 0 1 {name=l187 lab=rn}
C {lab_pin.sym} 2320 840 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 840 0 0 {name=MN7b W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 810 0 1 {name=l189 lab=ready_n}
C {lab_pin.sym} 2440 840 0 0 {name=l190 lab=rd}
C {lab_pin.sym} 2480 870 0 1 {name=l191 lab=rn}
C {lab_pin.sym} 2480 840 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 840 0 0 {name=MN7c W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 810 0 1 {name=l193 lab=ready_n}
C {lab_pin.sym} 2600 840 0 0 {name=l194 lab=rd}
C {lab_pin.sym} 2640 870 0 1 {name=l195 lab=rn}
C {lab_pin.sym} 2640 840 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 840 0 0 {name=MN7d W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2800 810 0 1 {name=l197 lab=ready_n}
C {lab_pin.sym} 2760 840 0 0 {name=l198 lab=rd}
C {lab_pin.sym} 2800 870 0 1 {name=l199 lab=rn}
C {lab_pin.sym} 2800 840 0 1 {name=l200 lab=VSS}
T {IC 0.5; 8:1 with MN6, so the pull-up of the deglitch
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2300 1000 0 0 {name=MN7e W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2320 970 0 1 {name=l408 lab=ready_n}
C {lab_pin.sym} 2280 1000 0 0 {name=l409 lab=rd}
C {lab_pin.sym} 2320 1030 0 1 {name=l410 lab=rn}
C {lab_pin.sym} 2320 1000 0 1 {name=l411 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2460 1000 0 0 {name=MN7f W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2480 970 0 1 {name=l412 lab=ready_n}
C {lab_pin.sym} 2440 1000 0 0 {name=l413 lab=rd}
C {lab_pin.sym} 2480 1030 0 1 {name=l414 lab=rn}
C {lab_pin.sym} 2480 1000 0 1 {name=l415 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2620 1000 0 0 {name=MN7g W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2640 970 0 1 {name=l416 lab=ready_n}
C {lab_pin.sym} 2600 1000 0 0 {name=l417 lab=rd}
C {lab_pin.sym} 2640 1030 0 1 {name=l418 lab=rn}
C {lab_pin.sym} 2640 1000 0 1 {name=l419 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2780 1000 0 0 {name=MN7h W=0.5 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2800 970 0 1 {name=l420 lab=ready_n}
C {lab_pin.sym} 2760 1000 0 0 {name=l421 lab=rd}
C {lab_pin.sym} 2800 1030 0 1 {name=l422 lab=rn}
C {lab_pin.sym} 2800 1000 0 1 {name=l423 lab=VSS}
T {first stage: MN1 is its standard-VT diode} -960 460 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -960 600 0 0 {name=MN4a W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 570 0 1 {name=l428 lab=n4}
C {lab_pin.sym} -980 600 0 0 {name=l429 lab=nb}
C {lab_pin.sym} -940 630 0 1 {name=l430 lab=v1}
C {lab_pin.sym} -940 600 0 1 {name=l431 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -800 600 0 0 {name=MN4b W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -780 570 0 1 {name=l432 lab=n4}
C {lab_pin.sym} -820 600 0 0 {name=l433 lab=nb}
C {lab_pin.sym} -780 630 0 1 {name=l434 lab=v1}
C {lab_pin.sym} -780 600 0 1 {name=l435 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -640 600 0 0 {name=MN4c W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -620 570 0 1 {name=l436 lab=n4}
C {lab_pin.sym} -660 600 0 0 {name=l437 lab=nb}
C {lab_pin.sym} -620 630 0 1 {name=l438 lab=v1}
C {lab_pin.sym} -620 600 0 1 {name=l439 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -480 600 0 0 {name=MN4d W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -460 570 0 1 {name=l440 lab=n4}
C {lab_pin.sym} -500 600 0 0 {name=l441 lab=nb}
C {lab_pin.sym} -460 630 0 1 {name=l442 lab=v1}
C {lab_pin.sym} -460 600 0 1 {name=l443 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -320 600 0 0 {name=MN4e W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -300 570 0 1 {name=l444 lab=n4}
C {lab_pin.sym} -340 600 0 0 {name=l445 lab=nb}
C {lab_pin.sym} -300 630 0 1 {name=l446 lab=v1}
C {lab_pin.sym} -300 600 0 1 {name=l447 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -160 600 0 0 {name=MN4f W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -140 570 0 1 {name=l448 lab=n4}
C {lab_pin.sym} -180 600 0 0 {name=l449 lab=nb}
C {lab_pin.sym} -140 630 0 1 {name=l450 lab=v1}
C {lab_pin.sym} -140 600 0 1 {name=l451 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MN4g W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l452 lab=n4}
C {lab_pin.sym} -20 600 0 0 {name=l453 lab=nb}
C {lab_pin.sym} 20 630 0 1 {name=l454 lab=v1}
C {lab_pin.sym} 20 600 0 1 {name=l455 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 160 600 0 0 {name=MN4h W=9 L=4 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 180 570 0 1 {name=l456 lab=n4}
C {lab_pin.sym} 140 600 0 0 {name=l457 lab=nb}
C {lab_pin.sym} 180 630 0 1 {name=l458 lab=v1}
C {lab_pin.sym} 180 600 0 1 {name=l459 lab=VSS}
T {IC 0.014, 16 nA each; eight low-VT followers against
MN1. W 9 and L 4 set the sum of the three stages at
0.42 V; long followers have the lower VT, which adds
to the stage without a PTAT term} -960 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=MNC4 W=8 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 450 0 1 {name=l460 lab=VDD}
C {lab_pin.sym} 380 480 0 0 {name=l461 lab=ncas}
C {lab_pin.sym} 420 510 0 1 {name=l462 lab=n4}
C {lab_pin.sym} 420 480 0 1 {name=l463 lab=VSS}
T {cascode, IC 0.039, 194 nA; takes the drains of the first-
and second-stage followers off VDD, whose barrier lowering
moved vref by about 7 mV/V; L 1, it sets no current} 440 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MN5 W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 1 {name=l464 lab=v1}
C {lab_pin.sym} 380 800 0 0 {name=l465 lab=nb}
C {lab_pin.sym} 420 830 0 1 {name=l466 lab=VSS}
C {lab_pin.sym} 420 800 0 1 {name=l467 lab=VSS}
T {IC 0.09, 189 nA, loop unit; sinks the first-stage
followers and the second-stage diode current} 440 840 0 0 0.2 0.2 {}
T {sink bias} -960 1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 1500 0 0 {name=MP7b W=2.7 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 1470 0 1 {name=l468 lab=VDD}
C {lab_pin.sym} -980 1500 0 0 {name=l469 lab=pbias}
C {lab_pin.sym} -940 1530 0 1 {name=l470 lab=f7}
C {lab_pin.sym} -940 1500 0 1 {name=l471 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 1620 0 0 {name=MP7a W=2.7 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 1590 0 1 {name=l472 lab=f7}
C {lab_pin.sym} -980 1620 0 0 {name=l473 lab=pbias}
C {lab_pin.sym} -940 1650 0 1 {name=l474 lab=c7}
C {lab_pin.sym} -940 1620 0 1 {name=l475 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} -960 1740 0 0 {name=MPC7 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} -940 1710 0 1 {name=l476 lab=c7}
C {lab_pin.sym} -980 1740 0 0 {name=l477 lab=pcas}
C {lab_pin.sym} -940 1770 0 1 {name=l478 lab=ns}
C {lab_pin.sym} -940 1740 0 1 {name=l479 lab=VDD}
T {IC 0.48 as a stack, 32 nA, a pbias copy; two in
series, L 3: the inner node of longer feeds was
slow to follow a supply step} -920 1440 0 0 0.2 0.2 {}
T {cascodes MPC7 to MPC9 on pcas, IC 0.04 to 0.07;
L 0.5 like MPC1, they set no current} -920 1750 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -560 1500 0 0 {name=MN11a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 1470 0 1 {name=l480 lab=ns}
C {lab_pin.sym} -580 1500 0 0 {name=l481 lab=ns}
C {lab_pin.sym} -540 1530 0 1 {name=l482 lab=n11a}
C {lab_pin.sym} -540 1500 0 1 {name=l483 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 1620 0 0 {name=MN11b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 1590 0 1 {name=l484 lab=n11a}
C {lab_pin.sym} -580 1620 0 0 {name=l485 lab=ns}
C {lab_pin.sym} -540 1650 0 1 {name=l486 lab=n11b}
C {lab_pin.sym} -540 1620 0 1 {name=l487 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 1740 0 0 {name=MN11c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 1710 0 1 {name=l488 lab=n11b}
C {lab_pin.sym} -580 1740 0 0 {name=l489 lab=ns}
C {lab_pin.sym} -540 1770 0 1 {name=l490 lab=n11c}
C {lab_pin.sym} -540 1740 0 1 {name=l491 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} -560 1860 0 0 {name=MN11d W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -540 1830 0 1 {name=l492 lab=n11c}
C {lab_pin.sym} -580 1860 0 0 {name=l493 lab=ns}
C {lab_pin.sym} -540 1890 0 1 {name=l494 lab=VSS}
C {lab_pin.sym} -540 1860 0 1 {name=l495 lab=VSS}
T {IC 0.062 as a stack, 32 nA; four units in series, so
that a sink unit on ns carries four times the feed;
L 2 like MN1} -520 1980 0 0 0.2 0.2 {}
T {The stages are not self-biased: every feed is a pbias copy and
every sink a unit on ns, itself fed from pbias, so they start with
the loop. Sinks on ns rather than nb keep the ratio of feed to sink
after a supply step, while nb recovers from it over microseconds.} -960 2140 0 0 0.2 0.2 {}
T {second stage} 200 1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1500 0 0 {name=MP8b W=5 L=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1470 0 1 {name=l496 lab=VDD}
C {lab_pin.sym} 180 1500 0 0 {name=l497 lab=pbias}
C {lab_pin.sym} 220 1530 0 1 {name=l498 lab=f8}
C {lab_pin.sym} 220 1500 0 1 {name=l499 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1620 0 0 {name=MP8a W=5 L=3 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1590 0 1 {name=l500 lab=f8}
C {lab_pin.sym} 180 1620 0 0 {name=l501 lab=pbias}
C {lab_pin.sym} 220 1650 0 1 {name=l502 lab=c8}
C {lab_pin.sym} 220 1620 0 1 {name=l503 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 1740 0 0 {name=MPC8 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1710 0 1 {name=l504 lab=c8}
C {lab_pin.sym} 180 1740 0 0 {name=l505 lab=pcas}
C {lab_pin.sym} 220 1770 0 1 {name=l506 lab=nb2}
C {lab_pin.sym} 220 1740 0 1 {name=l507 lab=VDD}
T {IC 0.49 as a stack, 61 nA; feed of the second-stage diodes,
L 3 like MP7a; two fingers} 240 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 1900 0 0 {name=MN12a W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1870 0 1 {name=l508 lab=nb2}
C {lab_pin.sym} 180 1900 0 0 {name=l509 lab=nb2}
C {lab_pin.sym} 220 1930 0 1 {name=l510 lab=v1}
C {lab_pin.sym} 220 1900 0 1 {name=l511 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 1900 0 0 {name=MN12b W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1870 0 1 {name=l512 lab=nb2}
C {lab_pin.sym} 340 1900 0 0 {name=l513 lab=nb2}
C {lab_pin.sym} 380 1930 0 1 {name=l514 lab=v1}
C {lab_pin.sym} 380 1900 0 1 {name=l515 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 520 1900 0 0 {name=MN12c W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 540 1870 0 1 {name=l516 lab=nb2}
C {lab_pin.sym} 500 1900 0 0 {name=l517 lab=nb2}
C {lab_pin.sym} 540 1930 0 1 {name=l518 lab=v1}
C {lab_pin.sym} 540 1900 0 1 {name=l519 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 680 1900 0 0 {name=MN12d W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 700 1870 0 1 {name=l520 lab=nb2}
C {lab_pin.sym} 660 1900 0 0 {name=l521 lab=nb2}
C {lab_pin.sym} 700 1930 0 1 {name=l522 lab=v1}
C {lab_pin.sym} 700 1900 0 1 {name=l523 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 840 1900 0 0 {name=MN12e W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 860 1870 0 1 {name=l524 lab=nb2}
C {lab_pin.sym} 820 1900 0 0 {name=l525 lab=nb2}
C {lab_pin.sym} 860 1930 0 1 {name=l526 lab=v1}
C {lab_pin.sym} 860 1900 0 1 {name=l527 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1900 0 0 {name=MN12f W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 1870 0 1 {name=l528 lab=nb2}
C {lab_pin.sym} 980 1900 0 0 {name=l529 lab=nb2}
C {lab_pin.sym} 1020 1930 0 1 {name=l530 lab=v1}
C {lab_pin.sym} 1020 1900 0 1 {name=l531 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1160 1900 0 0 {name=MN12g W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 1870 0 1 {name=l532 lab=nb2}
C {lab_pin.sym} 1140 1900 0 0 {name=l533 lab=nb2}
C {lab_pin.sym} 1180 1930 0 1 {name=l534 lab=v1}
C {lab_pin.sym} 1180 1900 0 1 {name=l535 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1320 1900 0 0 {name=MN12h W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1340 1870 0 1 {name=l536 lab=nb2}
C {lab_pin.sym} 1300 1900 0 0 {name=l537 lab=nb2}
C {lab_pin.sym} 1340 1930 0 1 {name=l538 lab=v1}
C {lab_pin.sym} 1340 1900 0 1 {name=l539 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1480 1900 0 0 {name=MN12i W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1500 1870 0 1 {name=l540 lab=nb2}
C {lab_pin.sym} 1460 1900 0 0 {name=l541 lab=nb2}
C {lab_pin.sym} 1500 1930 0 1 {name=l542 lab=v1}
C {lab_pin.sym} 1500 1900 0 1 {name=l543 lab=VSS}
T {IC 0.011, 7 nA each; standard-VT diodes on v1. W 0.42
and L 0.6 make the stage's VT difference rise at ss and
fall at ff, which offsets the other two stages} 200 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2100 0 0 {name=MN13a W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2070 0 1 {name=l544 lab=n4}
C {lab_pin.sym} 180 2100 0 0 {name=l545 lab=nb2}
C {lab_pin.sym} 220 2130 0 1 {name=l546 lab=v2}
C {lab_pin.sym} 220 2100 0 1 {name=l547 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 360 2100 0 0 {name=MN13b W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 380 2070 0 1 {name=l548 lab=n4}
C {lab_pin.sym} 340 2100 0 0 {name=l549 lab=nb2}
C {lab_pin.sym} 380 2130 0 1 {name=l550 lab=v2}
C {lab_pin.sym} 380 2100 0 1 {name=l551 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 2100 0 0 {name=MN13c W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 540 2070 0 1 {name=l552 lab=n4}
C {lab_pin.sym} 500 2100 0 0 {name=l553 lab=nb2}
C {lab_pin.sym} 540 2130 0 1 {name=l554 lab=v2}
C {lab_pin.sym} 540 2100 0 1 {name=l555 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 2100 0 0 {name=MN13d W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 2070 0 1 {name=l556 lab=n4}
C {lab_pin.sym} 660 2100 0 0 {name=l557 lab=nb2}
C {lab_pin.sym} 700 2130 0 1 {name=l558 lab=v2}
C {lab_pin.sym} 700 2100 0 1 {name=l559 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 840 2100 0 0 {name=MN13e W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 860 2070 0 1 {name=l560 lab=n4}
C {lab_pin.sym} 820 2100 0 0 {name=l561 lab=nb2}
C {lab_pin.sym} 860 2130 0 1 {name=l562 lab=v2}
C {lab_pin.sym} 860 2100 0 1 {name=l563 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 2100 0 0 {name=MN13f W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1020 2070 0 1 {name=l564 lab=n4}
C {lab_pin.sym} 980 2100 0 0 {name=l565 lab=nb2}
C {lab_pin.sym} 1020 2130 0 1 {name=l566 lab=v2}
C {lab_pin.sym} 1020 2100 0 1 {name=l567 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1160 2100 0 0 {name=MN13g W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1180 2070 0 1 {name=l568 lab=n4}
C {lab_pin.sym} 1140 2100 0 0 {name=l569 lab=nb2}
C {lab_pin.sym} 1180 2130 0 1 {name=l570 lab=v2}
C {lab_pin.sym} 1180 2100 0 1 {name=l571 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1320 2100 0 0 {name=MN13h W=2.7 L=3 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1340 2070 0 1 {name=l572 lab=n4}
C {lab_pin.sym} 1300 2100 0 0 {name=l573 lab=nb2}
C {lab_pin.sym} 1340 2130 0 1 {name=l574 lab=v2}
C {lab_pin.sym} 1340 2100 0 1 {name=l575 lab=VSS}
T {IC 0.019, 8 nA each; low-VT followers,
drain on n4; L 3} 200 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 2340 0 0 {name=MN14a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 2310 0 1 {name=l576 lab=v2}
C {lab_pin.sym} 180 2340 0 0 {name=l577 lab=ns}
C {lab_pin.sym} 220 2370 0 1 {name=l578 lab=VSS}
C {lab_pin.sym} 220 2340 0 1 {name=l579 lab=VSS}
T {IC 0.054, 115 nA; one unit on
ns sinks v2} 400 2340 0 0 0.2 0.2 {}
T {third stage, the output} 2240 1360 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1500 0 0 {name=MP9b W=5 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1470 0 1 {name=l580 lab=VDD}
C {lab_pin.sym} 2220 1500 0 0 {name=l581 lab=pbias}
C {lab_pin.sym} 2260 1530 0 1 {name=l582 lab=f9}
C {lab_pin.sym} 2260 1500 0 1 {name=l583 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1620 0 0 {name=MP9a W=5 L=3 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1590 0 1 {name=l584 lab=f9}
C {lab_pin.sym} 2220 1620 0 0 {name=l585 lab=pbias}
C {lab_pin.sym} 2260 1650 0 1 {name=l586 lab=c9}
C {lab_pin.sym} 2260 1620 0 1 {name=l587 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2240 1740 0 0 {name=MPC9 W=2 L=0.5 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 1710 0 1 {name=l588 lab=c9}
C {lab_pin.sym} 2220 1740 0 0 {name=l589 lab=pcas}
C {lab_pin.sym} 2260 1770 0 1 {name=l590 lab=nb3}
C {lab_pin.sym} 2260 1740 0 1 {name=l591 lab=VDD}
T {IC 0.40 as a stack, 50 nA; feed of the output-stage
diodes, L 3 like MP7a} 2280 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 1900 0 0 {name=MN15a W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2260 1870 0 1 {name=l592 lab=nb3}
C {lab_pin.sym} 2220 1900 0 0 {name=l593 lab=nb3}
C {lab_pin.sym} 2260 1930 0 1 {name=l594 lab=v2}
C {lab_pin.sym} 2260 1900 0 1 {name=l595 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1900 0 0 {name=MN15b W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2420 1870 0 1 {name=l596 lab=nb3}
C {lab_pin.sym} 2380 1900 0 0 {name=l597 lab=nb3}
C {lab_pin.sym} 2420 1930 0 1 {name=l598 lab=v2}
C {lab_pin.sym} 2420 1900 0 1 {name=l599 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2560 1900 0 0 {name=MN15c W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2580 1870 0 1 {name=l600 lab=nb3}
C {lab_pin.sym} 2540 1900 0 0 {name=l601 lab=nb3}
C {lab_pin.sym} 2580 1930 0 1 {name=l602 lab=v2}
C {lab_pin.sym} 2580 1900 0 1 {name=l603 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2720 1900 0 0 {name=MN15d W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2740 1870 0 1 {name=l604 lab=nb3}
C {lab_pin.sym} 2700 1900 0 0 {name=l605 lab=nb3}
C {lab_pin.sym} 2740 1930 0 1 {name=l606 lab=v2}
C {lab_pin.sym} 2740 1900 0 1 {name=l607 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2880 1900 0 0 {name=MN15e W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2900 1870 0 1 {name=l608 lab=nb3}
C {lab_pin.sym} 2860 1900 0 0 {name=l609 lab=nb3}
C {lab_pin.sym} 2900 1930 0 1 {name=l610 lab=v2}
C {lab_pin.sym} 2900 1900 0 1 {name=l611 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3040 1900 0 0 {name=MN15f W=0.42 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3060 1870 0 1 {name=l612 lab=nb3}
C {lab_pin.sym} 3020 1900 0 0 {name=l613 lab=nb3}
C {lab_pin.sym} 3060 1930 0 1 {name=l614 lab=v2}
C {lab_pin.sym} 3060 1900 0 1 {name=l615 lab=VSS}
T {IC 0.041, 8 nA each; standard-VT diodes
on v2, narrow like MN12a..i; L 2} 2240 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2240 2100 0 0 {name=MN16a W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2260 2070 0 1 {name=l616 lab=n5}
C {lab_pin.sym} 2220 2100 0 0 {name=l617 lab=nb3}
C {lab_pin.sym} 2260 2130 0 1 {name=l618 lab=vref}
C {lab_pin.sym} 2260 2100 0 1 {name=l619 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2400 2100 0 0 {name=MN16b W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2420 2070 0 1 {name=l620 lab=n5}
C {lab_pin.sym} 2380 2100 0 0 {name=l621 lab=nb3}
C {lab_pin.sym} 2420 2130 0 1 {name=l622 lab=vref}
C {lab_pin.sym} 2420 2100 0 1 {name=l623 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2560 2100 0 0 {name=MN16c W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2580 2070 0 1 {name=l624 lab=n5}
C {lab_pin.sym} 2540 2100 0 0 {name=l625 lab=nb3}
C {lab_pin.sym} 2580 2130 0 1 {name=l626 lab=vref}
C {lab_pin.sym} 2580 2100 0 1 {name=l627 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2720 2100 0 0 {name=MN16d W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2740 2070 0 1 {name=l628 lab=n5}
C {lab_pin.sym} 2700 2100 0 0 {name=l629 lab=nb3}
C {lab_pin.sym} 2740 2130 0 1 {name=l630 lab=vref}
C {lab_pin.sym} 2740 2100 0 1 {name=l631 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 2880 2100 0 0 {name=MN16e W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 2900 2070 0 1 {name=l632 lab=n5}
C {lab_pin.sym} 2860 2100 0 0 {name=l633 lab=nb3}
C {lab_pin.sym} 2900 2130 0 1 {name=l634 lab=vref}
C {lab_pin.sym} 2900 2100 0 1 {name=l635 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3040 2100 0 0 {name=MN16f W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3060 2070 0 1 {name=l636 lab=n5}
C {lab_pin.sym} 3020 2100 0 0 {name=l637 lab=nb3}
C {lab_pin.sym} 3060 2130 0 1 {name=l638 lab=vref}
C {lab_pin.sym} 3060 2100 0 1 {name=l639 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3200 2100 0 0 {name=MN16g W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3220 2070 0 1 {name=l640 lab=n5}
C {lab_pin.sym} 3180 2100 0 0 {name=l641 lab=nb3}
C {lab_pin.sym} 3220 2130 0 1 {name=l642 lab=vref}
C {lab_pin.sym} 3220 2100 0 1 {name=l643 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3360 2100 0 0 {name=MN16h W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3380 2070 0 1 {name=l644 lab=n5}
C {lab_pin.sym} 3340 2100 0 0 {name=l645 lab=nb3}
C {lab_pin.sym} 3380 2130 0 1 {name=l646 lab=vref}
C {lab_pin.sym} 3380 2100 0 1 {name=l647 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 3520 2100 0 0 {name=MN16i W=2.7 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 3540 2070 0 1 {name=l648 lab=n5}
C {lab_pin.sym} 3500 2100 0 0 {name=l649 lab=nb3}
C {lab_pin.sym} 3540 2130 0 1 {name=l650 lab=vref}
C {lab_pin.sym} 3540 2100 0 1 {name=l651 lab=VSS}
T {IC 0.024, 39 nA each; the output followers,
vref = 0.42 V. L 1 keeps their gate small: its
capacitance carries a kick of vref into nb3} 2240 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 1740 0 0 {name=MNC5 W=16 L=0.5 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4060 1710 0 1 {name=l652 lab=VDD}
C {lab_pin.sym} 4020 1740 0 0 {name=l653 lab=ncas}
C {lab_pin.sym} 4060 1770 0 1 {name=l654 lab=n5}
C {lab_pin.sym} 4060 1740 0 1 {name=l655 lab=VSS}
T {cascode of the output, IC 0.012, 353 nA;
the output current stays off n4; L 0.5,
it sets no current} 4080 1710 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 4640 2100 0 0 {name=MN17a W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4660 2070 0 1 {name=l656 lab=vref}
C {lab_pin.sym} 4620 2100 0 0 {name=l657 lab=ns}
C {lab_pin.sym} 4660 2130 0 1 {name=l658 lab=VSS}
C {lab_pin.sym} 4660 2100 0 1 {name=l659 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4800 2100 0 0 {name=MN17b W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4820 2070 0 1 {name=l660 lab=vref}
C {lab_pin.sym} 4780 2100 0 0 {name=l661 lab=ns}
C {lab_pin.sym} 4820 2130 0 1 {name=l662 lab=VSS}
C {lab_pin.sym} 4820 2100 0 1 {name=l663 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 4960 2100 0 0 {name=MN17c W=4 L=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4980 2070 0 1 {name=l664 lab=vref}
C {lab_pin.sym} 4940 2100 0 0 {name=l665 lab=ns}
C {lab_pin.sym} 4980 2130 0 1 {name=l666 lab=VSS}
C {lab_pin.sym} 4980 2100 0 1 {name=l667 lab=VSS}
T {IC 0.055, 117 nA each; three units on ns set
the output current, which sets how fast vref
recovers from a supply step; L 2 like MN11a..d} 4680 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 4040 1900 0 0 {name=MN18 W=5 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 4060 1870 0 1 {name=l668 lab=VSS}
C {lab_pin.sym} 4020 1900 0 0 {name=l669 lab=nb3}
C {lab_pin.sym} 4060 1930 0 1 {name=l670 lab=VSS}
C {lab_pin.sym} 4060 1900 0 1 {name=l671 lab=VSS}
T {0.21 pF holds nb3 against that kick.
More slows nb3 at power-up: with 0.3 pF
vref still lay below 0.27 VDD when
ready_n fell} 4080 1940 0 0 0.2 0.2 {}
T {line sensitivity of vref from VDD = 1.30 to 1.98 V, schematic, reference
alone on a slow supply ramp: 1.32, 1.39 and 1.29 mV/V at tt, ss -40 C and
ff 85 C (reference block testbench)} -960 2400 0 0 0.2 0.2 {}
