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
T {written by cells/comparator_units.py, edit the script and not this file} -600 -1000 0 0 0.2 0.2 {}
T {tail, three pbias units} -20 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -850 0 0 {name=MT1 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -880 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -850 0 0 {name=l2 lab=pbias}
C {lab_pin.sym} 20 -820 0 1 {name=l3 lab=tail}
C {lab_pin.sym} 20 -850 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -850 0 0 {name=MT2 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -880 0 1 {name=l5 lab=VDD}
C {lab_pin.sym} 180 -850 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 220 -820 0 1 {name=l7 lab=tail}
C {lab_pin.sym} 220 -850 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -850 0 0 {name=MT3 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -880 0 1 {name=l9 lab=VDD}
C {lab_pin.sym} 380 -850 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 420 -820 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 420 -850 0 1 {name=l12 lab=VDD}
T {IC 0.14, 180 nA each at tt, reference mirror unit (540 nA tail); more tail current cuts the hysteresis at ff 85 C} 620 -870 0 0 0.2 0.2 {}
T {input pair} -20 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -550 0 0 {name=MPA1 W=12 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 -550 0 0 {name=l14 lab=vdiv}
C {lab_pin.sym} 20 -520 0 1 {name=l15 lab=outa}
C {lab_pin.sym} 20 -550 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 400 -550 0 0 {name=MPB1 W=12 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -580 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 -550 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 420 -520 0 1 {name=l19 lab=outb}
C {lab_pin.sym} 420 -550 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -550 0 0 {name=MPA2 W=12 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -580 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 180 -550 0 0 {name=l22 lab=vdiv}
C {lab_pin.sym} 220 -520 0 1 {name=l23 lab=outa}
C {lab_pin.sym} 220 -550 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -550 0 0 {name=MPB2 W=12 L=2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 580 -550 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 620 -520 0 1 {name=l27 lab=outb}
C {lab_pin.sym} 620 -550 0 1 {name=l28 lab=VDD}
T {IC 0.13, 270 nA per side, weak inversion; W 12 (not 20) halves the load on vdiv so a step to 1.40 V asserts within 2 us at ss -40 C} 820 -580 0 0 0.2 0.2 {}
T {L 2: the drain conductance of a short pair cancels the hysteresis} 820 -550 0 0 0.2 0.2 {}
T {loads: diode stacks against cross-coupled stacks} -20 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MDA1 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l29 lab=outa}
C {lab_pin.sym} -20 -250 0 0 {name=l30 lab=outa}
C {lab_pin.sym} 20 -220 0 1 {name=l31 lab=diode_a_1}
C {lab_pin.sym} 20 -250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -150 0 0 {name=MDA2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l33 lab=diode_a_1}
C {lab_pin.sym} -20 -150 0 0 {name=l34 lab=outa}
C {lab_pin.sym} 20 -120 0 1 {name=l35 lab=diode_a_2}
C {lab_pin.sym} 20 -150 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -50 0 0 {name=MDA3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -80 0 1 {name=l37 lab=diode_a_2}
C {lab_pin.sym} -20 -50 0 0 {name=l38 lab=outa}
C {lab_pin.sym} 20 -20 0 1 {name=l39 lab=diode_a_3}
C {lab_pin.sym} 20 -50 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MDA4 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l41 lab=diode_a_3}
C {lab_pin.sym} -20 50 0 0 {name=l42 lab=outa}
C {lab_pin.sym} 20 80 0 1 {name=l43 lab=diode_a_4}
C {lab_pin.sym} 20 50 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MDA5 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l45 lab=diode_a_4}
C {lab_pin.sym} -20 150 0 0 {name=l46 lab=outa}
C {lab_pin.sym} 20 180 0 1 {name=l47 lab=diode_a_5}
C {lab_pin.sym} 20 150 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 250 0 0 {name=MDA6 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 220 0 1 {name=l49 lab=diode_a_5}
C {lab_pin.sym} -20 250 0 0 {name=l50 lab=outa}
C {lab_pin.sym} 20 280 0 1 {name=l51 lab=diode_a_6}
C {lab_pin.sym} 20 250 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 350 0 0 {name=MDA7 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 320 0 1 {name=l53 lab=diode_a_6}
C {lab_pin.sym} -20 350 0 0 {name=l54 lab=outa}
C {lab_pin.sym} 20 380 0 1 {name=l55 lab=diode_a_7}
C {lab_pin.sym} 20 350 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 450 0 0 {name=MDA8 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 420 0 1 {name=l57 lab=diode_a_7}
C {lab_pin.sym} -20 450 0 0 {name=l58 lab=outa}
C {lab_pin.sym} 20 480 0 1 {name=l59 lab=diode_a_8}
C {lab_pin.sym} 20 450 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 550 0 0 {name=MDA9 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 520 0 1 {name=l61 lab=diode_a_8}
C {lab_pin.sym} -20 550 0 0 {name=l62 lab=outa}
C {lab_pin.sym} 20 580 0 1 {name=l63 lab=diode_a_9}
C {lab_pin.sym} 20 550 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 650 0 0 {name=MDA10 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 620 0 1 {name=l65 lab=diode_a_9}
C {lab_pin.sym} -20 650 0 0 {name=l66 lab=outa}
C {lab_pin.sym} 20 680 0 1 {name=l67 lab=diode_a_10}
C {lab_pin.sym} 20 650 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 750 0 0 {name=MDA11 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 720 0 1 {name=l69 lab=diode_a_10}
C {lab_pin.sym} -20 750 0 0 {name=l70 lab=outa}
C {lab_pin.sym} 20 780 0 1 {name=l71 lab=diode_a_11}
C {lab_pin.sym} 20 750 0 1 {name=l72 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 850 0 0 {name=MDA12 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 820 0 1 {name=l73 lab=diode_a_11}
C {lab_pin.sym} -20 850 0 0 {name=l74 lab=outa}
C {lab_pin.sym} 20 880 0 1 {name=l75 lab=diode_a_12}
C {lab_pin.sym} 20 850 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 950 0 0 {name=MDA13 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 920 0 1 {name=l77 lab=diode_a_12}
C {lab_pin.sym} -20 950 0 0 {name=l78 lab=outa}
C {lab_pin.sym} 20 980 0 1 {name=l79 lab=diode_a_13}
C {lab_pin.sym} 20 950 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1050 0 0 {name=MDA14 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1020 0 1 {name=l81 lab=diode_a_13}
C {lab_pin.sym} -20 1050 0 0 {name=l82 lab=outa}
C {lab_pin.sym} 20 1080 0 1 {name=l83 lab=diode_a_14}
C {lab_pin.sym} 20 1050 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1150 0 0 {name=MDA15 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1120 0 1 {name=l85 lab=diode_a_14}
C {lab_pin.sym} -20 1150 0 0 {name=l86 lab=outa}
C {lab_pin.sym} 20 1180 0 1 {name=l87 lab=diode_a_15}
C {lab_pin.sym} 20 1150 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1250 0 0 {name=MDA16 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1220 0 1 {name=l89 lab=diode_a_15}
C {lab_pin.sym} -20 1250 0 0 {name=l90 lab=outa}
C {lab_pin.sym} 20 1280 0 1 {name=l91 lab=diode_a_16}
C {lab_pin.sym} 20 1250 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1350 0 0 {name=MDA17 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1320 0 1 {name=l93 lab=diode_a_16}
C {lab_pin.sym} -20 1350 0 0 {name=l94 lab=outa}
C {lab_pin.sym} 20 1380 0 1 {name=l95 lab=diode_a_17}
C {lab_pin.sym} 20 1350 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1450 0 0 {name=MDA18 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1420 0 1 {name=l97 lab=diode_a_17}
C {lab_pin.sym} -20 1450 0 0 {name=l98 lab=outa}
C {lab_pin.sym} 20 1480 0 1 {name=l99 lab=diode_a_18}
C {lab_pin.sym} 20 1450 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1550 0 0 {name=MDA19 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1520 0 1 {name=l101 lab=diode_a_18}
C {lab_pin.sym} -20 1550 0 0 {name=l102 lab=outa}
C {lab_pin.sym} 20 1580 0 1 {name=l103 lab=diode_a_19}
C {lab_pin.sym} 20 1550 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1650 0 0 {name=MDA20 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1620 0 1 {name=l105 lab=diode_a_19}
C {lab_pin.sym} -20 1650 0 0 {name=l106 lab=outa}
C {lab_pin.sym} 20 1680 0 1 {name=l107 lab=diode_a_20}
C {lab_pin.sym} 20 1650 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1750 0 0 {name=MDA21 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1720 0 1 {name=l109 lab=diode_a_20}
C {lab_pin.sym} -20 1750 0 0 {name=l110 lab=outa}
C {lab_pin.sym} 20 1780 0 1 {name=l111 lab=diode_a_21}
C {lab_pin.sym} 20 1750 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1850 0 0 {name=MDA22 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1820 0 1 {name=l113 lab=diode_a_21}
C {lab_pin.sym} -20 1850 0 0 {name=l114 lab=outa}
C {lab_pin.sym} 20 1880 0 1 {name=l115 lab=diode_a_22}
C {lab_pin.sym} 20 1850 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1950 0 0 {name=MDA23 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 1920 0 1 {name=l117 lab=diode_a_22}
C {lab_pin.sym} -20 1950 0 0 {name=l118 lab=outa}
C {lab_pin.sym} 20 1980 0 1 {name=l119 lab=diode_a_23}
C {lab_pin.sym} 20 1950 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2050 0 0 {name=MDA24 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2020 0 1 {name=l121 lab=diode_a_23}
C {lab_pin.sym} -20 2050 0 0 {name=l122 lab=outa}
C {lab_pin.sym} 20 2080 0 1 {name=l123 lab=diode_a_24}
C {lab_pin.sym} 20 2050 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2150 0 0 {name=MDA25 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2120 0 1 {name=l125 lab=diode_a_24}
C {lab_pin.sym} -20 2150 0 0 {name=l126 lab=outa}
C {lab_pin.sym} 20 2180 0 1 {name=l127 lab=diode_a_25}
C {lab_pin.sym} 20 2150 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2250 0 0 {name=MDA26 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2220 0 1 {name=l129 lab=diode_a_25}
C {lab_pin.sym} -20 2250 0 0 {name=l130 lab=outa}
C {lab_pin.sym} 20 2280 0 1 {name=l131 lab=diode_a_26}
C {lab_pin.sym} 20 2250 0 1 {name=l132 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2350 0 0 {name=MDA27 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2320 0 1 {name=l133 lab=diode_a_26}
C {lab_pin.sym} -20 2350 0 0 {name=l134 lab=outa}
C {lab_pin.sym} 20 2380 0 1 {name=l135 lab=diode_a_27}
C {lab_pin.sym} 20 2350 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2450 0 0 {name=MDA28 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2420 0 1 {name=l137 lab=diode_a_27}
C {lab_pin.sym} -20 2450 0 0 {name=l138 lab=outa}
C {lab_pin.sym} 20 2480 0 1 {name=l139 lab=diode_a_28}
C {lab_pin.sym} 20 2450 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2550 0 0 {name=MDA29 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 2520 0 1 {name=l141 lab=diode_a_28}
C {lab_pin.sym} -20 2550 0 0 {name=l142 lab=outa}
C {lab_pin.sym} 20 2580 0 1 {name=l143 lab=VSS}
C {lab_pin.sym} 20 2550 0 1 {name=l144 lab=VSS}
T {diode, 29 units} -20 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MXA1 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l145 lab=outa}
C {lab_pin.sym} 180 -250 0 0 {name=l146 lab=outb}
C {lab_pin.sym} 220 -220 0 1 {name=l147 lab=cross_a_1}
C {lab_pin.sym} 220 -250 0 1 {name=l148 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -150 0 0 {name=MXA2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -180 0 1 {name=l149 lab=cross_a_1}
C {lab_pin.sym} 180 -150 0 0 {name=l150 lab=outb}
C {lab_pin.sym} 220 -120 0 1 {name=l151 lab=cross_a_2}
C {lab_pin.sym} 220 -150 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -50 0 0 {name=MXA3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -80 0 1 {name=l153 lab=cross_a_2}
C {lab_pin.sym} 180 -50 0 0 {name=l154 lab=outb}
C {lab_pin.sym} 220 -20 0 1 {name=l155 lab=cross_a_3}
C {lab_pin.sym} 220 -50 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 50 0 0 {name=MXA4 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l157 lab=cross_a_3}
C {lab_pin.sym} 180 50 0 0 {name=l158 lab=outb}
C {lab_pin.sym} 220 80 0 1 {name=l159 lab=cross_a_4}
C {lab_pin.sym} 220 50 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 150 0 0 {name=MXA5 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 120 0 1 {name=l161 lab=cross_a_4}
C {lab_pin.sym} 180 150 0 0 {name=l162 lab=outb}
C {lab_pin.sym} 220 180 0 1 {name=l163 lab=cross_a_5}
C {lab_pin.sym} 220 150 0 1 {name=l164 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 250 0 0 {name=MXA6 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 220 0 1 {name=l165 lab=cross_a_5}
C {lab_pin.sym} 180 250 0 0 {name=l166 lab=outb}
C {lab_pin.sym} 220 280 0 1 {name=l167 lab=cross_a_6}
C {lab_pin.sym} 220 250 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 350 0 0 {name=MXA7 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 320 0 1 {name=l169 lab=cross_a_6}
C {lab_pin.sym} 180 350 0 0 {name=l170 lab=outb}
C {lab_pin.sym} 220 380 0 1 {name=l171 lab=cross_a_7}
C {lab_pin.sym} 220 350 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 450 0 0 {name=MXA8 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 420 0 1 {name=l173 lab=cross_a_7}
C {lab_pin.sym} 180 450 0 0 {name=l174 lab=outb}
C {lab_pin.sym} 220 480 0 1 {name=l175 lab=cross_a_8}
C {lab_pin.sym} 220 450 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 550 0 0 {name=MXA9 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 520 0 1 {name=l177 lab=cross_a_8}
C {lab_pin.sym} 180 550 0 0 {name=l178 lab=outb}
C {lab_pin.sym} 220 580 0 1 {name=l179 lab=cross_a_9}
C {lab_pin.sym} 220 550 0 1 {name=l180 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 650 0 0 {name=MXA10 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 620 0 1 {name=l181 lab=cross_a_9}
C {lab_pin.sym} 180 650 0 0 {name=l182 lab=outb}
C {lab_pin.sym} 220 680 0 1 {name=l183 lab=cross_a_10}
C {lab_pin.sym} 220 650 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 750 0 0 {name=MXA11 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 720 0 1 {name=l185 lab=cross_a_10}
C {lab_pin.sym} 180 750 0 0 {name=l186 lab=outb}
C {lab_pin.sym} 220 780 0 1 {name=l187 lab=cross_a_11}
C {lab_pin.sym} 220 750 0 1 {name=l188 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 850 0 0 {name=MXA12 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 820 0 1 {name=l189 lab=cross_a_11}
C {lab_pin.sym} 180 850 0 0 {name=l190 lab=outb}
C {lab_pin.sym} 220 880 0 1 {name=l191 lab=cross_a_12}
C {lab_pin.sym} 220 850 0 1 {name=l192 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 950 0 0 {name=MXA13 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 920 0 1 {name=l193 lab=cross_a_12}
C {lab_pin.sym} 180 950 0 0 {name=l194 lab=outb}
C {lab_pin.sym} 220 980 0 1 {name=l195 lab=cross_a_13}
C {lab_pin.sym} 220 950 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1050 0 0 {name=MXA14 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1020 0 1 {name=l197 lab=cross_a_13}
C {lab_pin.sym} 180 1050 0 0 {name=l198 lab=outb}
C {lab_pin.sym} 220 1080 0 1 {name=l199 lab=cross_a_14}
C {lab_pin.sym} 220 1050 0 1 {name=l200 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1150 0 0 {name=MXA15 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1120 0 1 {name=l201 lab=cross_a_14}
C {lab_pin.sym} 180 1150 0 0 {name=l202 lab=outb}
C {lab_pin.sym} 220 1180 0 1 {name=l203 lab=cross_a_15}
C {lab_pin.sym} 220 1150 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1250 0 0 {name=MXA16 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1220 0 1 {name=l205 lab=cross_a_15}
C {lab_pin.sym} 180 1250 0 0 {name=l206 lab=outb}
C {lab_pin.sym} 220 1280 0 1 {name=l207 lab=cross_a_16}
C {lab_pin.sym} 220 1250 0 1 {name=l208 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1350 0 0 {name=MXA17 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1320 0 1 {name=l209 lab=cross_a_16}
C {lab_pin.sym} 180 1350 0 0 {name=l210 lab=outb}
C {lab_pin.sym} 220 1380 0 1 {name=l211 lab=cross_a_17}
C {lab_pin.sym} 220 1350 0 1 {name=l212 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1450 0 0 {name=MXA18 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1420 0 1 {name=l213 lab=cross_a_17}
C {lab_pin.sym} 180 1450 0 0 {name=l214 lab=outb}
C {lab_pin.sym} 220 1480 0 1 {name=l215 lab=cross_a_18}
C {lab_pin.sym} 220 1450 0 1 {name=l216 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1550 0 0 {name=MXA19 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1520 0 1 {name=l217 lab=cross_a_18}
C {lab_pin.sym} 180 1550 0 0 {name=l218 lab=outb}
C {lab_pin.sym} 220 1580 0 1 {name=l219 lab=cross_a_19}
C {lab_pin.sym} 220 1550 0 1 {name=l220 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1650 0 0 {name=MXA20 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1620 0 1 {name=l221 lab=cross_a_19}
C {lab_pin.sym} 180 1650 0 0 {name=l222 lab=outb}
C {lab_pin.sym} 220 1680 0 1 {name=l223 lab=cross_a_20}
C {lab_pin.sym} 220 1650 0 1 {name=l224 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1750 0 0 {name=MXA21 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1720 0 1 {name=l225 lab=cross_a_20}
C {lab_pin.sym} 180 1750 0 0 {name=l226 lab=outb}
C {lab_pin.sym} 220 1780 0 1 {name=l227 lab=cross_a_21}
C {lab_pin.sym} 220 1750 0 1 {name=l228 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1850 0 0 {name=MXA22 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1820 0 1 {name=l229 lab=cross_a_21}
C {lab_pin.sym} 180 1850 0 0 {name=l230 lab=outb}
C {lab_pin.sym} 220 1880 0 1 {name=l231 lab=cross_a_22}
C {lab_pin.sym} 220 1850 0 1 {name=l232 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 1950 0 0 {name=MXA23 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 1920 0 1 {name=l233 lab=cross_a_22}
C {lab_pin.sym} 180 1950 0 0 {name=l234 lab=outb}
C {lab_pin.sym} 220 1980 0 1 {name=l235 lab=cross_a_23}
C {lab_pin.sym} 220 1950 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2050 0 0 {name=MXA24 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2020 0 1 {name=l237 lab=cross_a_23}
C {lab_pin.sym} 180 2050 0 0 {name=l238 lab=outb}
C {lab_pin.sym} 220 2080 0 1 {name=l239 lab=cross_a_24}
C {lab_pin.sym} 220 2050 0 1 {name=l240 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2150 0 0 {name=MXA25 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2120 0 1 {name=l241 lab=cross_a_24}
C {lab_pin.sym} 180 2150 0 0 {name=l242 lab=outb}
C {lab_pin.sym} 220 2180 0 1 {name=l243 lab=cross_a_25}
C {lab_pin.sym} 220 2150 0 1 {name=l244 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2250 0 0 {name=MXA26 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2220 0 1 {name=l245 lab=cross_a_25}
C {lab_pin.sym} 180 2250 0 0 {name=l246 lab=outb}
C {lab_pin.sym} 220 2280 0 1 {name=l247 lab=cross_a_26}
C {lab_pin.sym} 220 2250 0 1 {name=l248 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2350 0 0 {name=MXA27 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2320 0 1 {name=l249 lab=cross_a_26}
C {lab_pin.sym} 180 2350 0 0 {name=l250 lab=outb}
C {lab_pin.sym} 220 2380 0 1 {name=l251 lab=cross_a_27}
C {lab_pin.sym} 220 2350 0 1 {name=l252 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2450 0 0 {name=MXA28 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2420 0 1 {name=l253 lab=cross_a_27}
C {lab_pin.sym} 180 2450 0 0 {name=l254 lab=outb}
C {lab_pin.sym} 220 2480 0 1 {name=l255 lab=cross_a_28}
C {lab_pin.sym} 220 2450 0 1 {name=l256 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 2550 0 0 {name=MXA29 W=0.84 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 2520 0 1 {name=l257 lab=cross_a_28}
C {lab_pin.sym} 180 2550 0 0 {name=l258 lab=outb}
C {lab_pin.sym} 220 2580 0 1 {name=l259 lab=VSS}
C {lab_pin.sym} 220 2550 0 1 {name=l260 lab=VSS}
T {cross-coupled, 28 and a half units} 180 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MXB1 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l261 lab=outb}
C {lab_pin.sym} 380 -250 0 0 {name=l262 lab=outa}
C {lab_pin.sym} 420 -220 0 1 {name=l263 lab=cross_b_1}
C {lab_pin.sym} 420 -250 0 1 {name=l264 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -150 0 0 {name=MXB2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -180 0 1 {name=l265 lab=cross_b_1}
C {lab_pin.sym} 380 -150 0 0 {name=l266 lab=outa}
C {lab_pin.sym} 420 -120 0 1 {name=l267 lab=cross_b_2}
C {lab_pin.sym} 420 -150 0 1 {name=l268 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -50 0 0 {name=MXB3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -80 0 1 {name=l269 lab=cross_b_2}
C {lab_pin.sym} 380 -50 0 0 {name=l270 lab=outa}
C {lab_pin.sym} 420 -20 0 1 {name=l271 lab=cross_b_3}
C {lab_pin.sym} 420 -50 0 1 {name=l272 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MXB4 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l273 lab=cross_b_3}
C {lab_pin.sym} 380 50 0 0 {name=l274 lab=outa}
C {lab_pin.sym} 420 80 0 1 {name=l275 lab=cross_b_4}
C {lab_pin.sym} 420 50 0 1 {name=l276 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 150 0 0 {name=MXB5 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 120 0 1 {name=l277 lab=cross_b_4}
C {lab_pin.sym} 380 150 0 0 {name=l278 lab=outa}
C {lab_pin.sym} 420 180 0 1 {name=l279 lab=cross_b_5}
C {lab_pin.sym} 420 150 0 1 {name=l280 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 250 0 0 {name=MXB6 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 220 0 1 {name=l281 lab=cross_b_5}
C {lab_pin.sym} 380 250 0 0 {name=l282 lab=outa}
C {lab_pin.sym} 420 280 0 1 {name=l283 lab=cross_b_6}
C {lab_pin.sym} 420 250 0 1 {name=l284 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 350 0 0 {name=MXB7 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 320 0 1 {name=l285 lab=cross_b_6}
C {lab_pin.sym} 380 350 0 0 {name=l286 lab=outa}
C {lab_pin.sym} 420 380 0 1 {name=l287 lab=cross_b_7}
C {lab_pin.sym} 420 350 0 1 {name=l288 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 450 0 0 {name=MXB8 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 420 0 1 {name=l289 lab=cross_b_7}
C {lab_pin.sym} 380 450 0 0 {name=l290 lab=outa}
C {lab_pin.sym} 420 480 0 1 {name=l291 lab=cross_b_8}
C {lab_pin.sym} 420 450 0 1 {name=l292 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 550 0 0 {name=MXB9 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 520 0 1 {name=l293 lab=cross_b_8}
C {lab_pin.sym} 380 550 0 0 {name=l294 lab=outa}
C {lab_pin.sym} 420 580 0 1 {name=l295 lab=cross_b_9}
C {lab_pin.sym} 420 550 0 1 {name=l296 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 650 0 0 {name=MXB10 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 620 0 1 {name=l297 lab=cross_b_9}
C {lab_pin.sym} 380 650 0 0 {name=l298 lab=outa}
C {lab_pin.sym} 420 680 0 1 {name=l299 lab=cross_b_10}
C {lab_pin.sym} 420 650 0 1 {name=l300 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 750 0 0 {name=MXB11 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 720 0 1 {name=l301 lab=cross_b_10}
C {lab_pin.sym} 380 750 0 0 {name=l302 lab=outa}
C {lab_pin.sym} 420 780 0 1 {name=l303 lab=cross_b_11}
C {lab_pin.sym} 420 750 0 1 {name=l304 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 850 0 0 {name=MXB12 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 820 0 1 {name=l305 lab=cross_b_11}
C {lab_pin.sym} 380 850 0 0 {name=l306 lab=outa}
C {lab_pin.sym} 420 880 0 1 {name=l307 lab=cross_b_12}
C {lab_pin.sym} 420 850 0 1 {name=l308 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 950 0 0 {name=MXB13 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 920 0 1 {name=l309 lab=cross_b_12}
C {lab_pin.sym} 380 950 0 0 {name=l310 lab=outa}
C {lab_pin.sym} 420 980 0 1 {name=l311 lab=cross_b_13}
C {lab_pin.sym} 420 950 0 1 {name=l312 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1050 0 0 {name=MXB14 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1020 0 1 {name=l313 lab=cross_b_13}
C {lab_pin.sym} 380 1050 0 0 {name=l314 lab=outa}
C {lab_pin.sym} 420 1080 0 1 {name=l315 lab=cross_b_14}
C {lab_pin.sym} 420 1050 0 1 {name=l316 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1150 0 0 {name=MXB15 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1120 0 1 {name=l317 lab=cross_b_14}
C {lab_pin.sym} 380 1150 0 0 {name=l318 lab=outa}
C {lab_pin.sym} 420 1180 0 1 {name=l319 lab=cross_b_15}
C {lab_pin.sym} 420 1150 0 1 {name=l320 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1250 0 0 {name=MXB16 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1220 0 1 {name=l321 lab=cross_b_15}
C {lab_pin.sym} 380 1250 0 0 {name=l322 lab=outa}
C {lab_pin.sym} 420 1280 0 1 {name=l323 lab=cross_b_16}
C {lab_pin.sym} 420 1250 0 1 {name=l324 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1350 0 0 {name=MXB17 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1320 0 1 {name=l325 lab=cross_b_16}
C {lab_pin.sym} 380 1350 0 0 {name=l326 lab=outa}
C {lab_pin.sym} 420 1380 0 1 {name=l327 lab=cross_b_17}
C {lab_pin.sym} 420 1350 0 1 {name=l328 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1450 0 0 {name=MXB18 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1420 0 1 {name=l329 lab=cross_b_17}
C {lab_pin.sym} 380 1450 0 0 {name=l330 lab=outa}
C {lab_pin.sym} 420 1480 0 1 {name=l331 lab=cross_b_18}
C {lab_pin.sym} 420 1450 0 1 {name=l332 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1550 0 0 {name=MXB19 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1520 0 1 {name=l333 lab=cross_b_18}
C {lab_pin.sym} 380 1550 0 0 {name=l334 lab=outa}
C {lab_pin.sym} 420 1580 0 1 {name=l335 lab=cross_b_19}
C {lab_pin.sym} 420 1550 0 1 {name=l336 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1650 0 0 {name=MXB20 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1620 0 1 {name=l337 lab=cross_b_19}
C {lab_pin.sym} 380 1650 0 0 {name=l338 lab=outa}
C {lab_pin.sym} 420 1680 0 1 {name=l339 lab=cross_b_20}
C {lab_pin.sym} 420 1650 0 1 {name=l340 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1750 0 0 {name=MXB21 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1720 0 1 {name=l341 lab=cross_b_20}
C {lab_pin.sym} 380 1750 0 0 {name=l342 lab=outa}
C {lab_pin.sym} 420 1780 0 1 {name=l343 lab=cross_b_21}
C {lab_pin.sym} 420 1750 0 1 {name=l344 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1850 0 0 {name=MXB22 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1820 0 1 {name=l345 lab=cross_b_21}
C {lab_pin.sym} 380 1850 0 0 {name=l346 lab=outa}
C {lab_pin.sym} 420 1880 0 1 {name=l347 lab=cross_b_22}
C {lab_pin.sym} 420 1850 0 1 {name=l348 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1950 0 0 {name=MXB23 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1920 0 1 {name=l349 lab=cross_b_22}
C {lab_pin.sym} 380 1950 0 0 {name=l350 lab=outa}
C {lab_pin.sym} 420 1980 0 1 {name=l351 lab=cross_b_23}
C {lab_pin.sym} 420 1950 0 1 {name=l352 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2050 0 0 {name=MXB24 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2020 0 1 {name=l353 lab=cross_b_23}
C {lab_pin.sym} 380 2050 0 0 {name=l354 lab=outa}
C {lab_pin.sym} 420 2080 0 1 {name=l355 lab=cross_b_24}
C {lab_pin.sym} 420 2050 0 1 {name=l356 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2150 0 0 {name=MXB25 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2120 0 1 {name=l357 lab=cross_b_24}
C {lab_pin.sym} 380 2150 0 0 {name=l358 lab=outa}
C {lab_pin.sym} 420 2180 0 1 {name=l359 lab=cross_b_25}
C {lab_pin.sym} 420 2150 0 1 {name=l360 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2250 0 0 {name=MXB26 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2220 0 1 {name=l361 lab=cross_b_25}
C {lab_pin.sym} 380 2250 0 0 {name=l362 lab=outa}
C {lab_pin.sym} 420 2280 0 1 {name=l363 lab=cross_b_26}
C {lab_pin.sym} 420 2250 0 1 {name=l364 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2350 0 0 {name=MXB27 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2320 0 1 {name=l365 lab=cross_b_26}
C {lab_pin.sym} 380 2350 0 0 {name=l366 lab=outa}
C {lab_pin.sym} 420 2380 0 1 {name=l367 lab=cross_b_27}
C {lab_pin.sym} 420 2350 0 1 {name=l368 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2450 0 0 {name=MXB28 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2420 0 1 {name=l369 lab=cross_b_27}
C {lab_pin.sym} 380 2450 0 0 {name=l370 lab=outa}
C {lab_pin.sym} 420 2480 0 1 {name=l371 lab=cross_b_28}
C {lab_pin.sym} 420 2450 0 1 {name=l372 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 2550 0 0 {name=MXB29 W=0.84 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 2520 0 1 {name=l373 lab=cross_b_28}
C {lab_pin.sym} 380 2550 0 0 {name=l374 lab=outa}
C {lab_pin.sym} 420 2580 0 1 {name=l375 lab=VSS}
C {lab_pin.sym} 420 2550 0 1 {name=l376 lab=VSS}
T {cross-coupled, 28 and a half units} 380 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=MDB1 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l377 lab=outb}
C {lab_pin.sym} 580 -250 0 0 {name=l378 lab=outb}
C {lab_pin.sym} 620 -220 0 1 {name=l379 lab=diode_b_1}
C {lab_pin.sym} 620 -250 0 1 {name=l380 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -150 0 0 {name=MDB2 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -180 0 1 {name=l381 lab=diode_b_1}
C {lab_pin.sym} 580 -150 0 0 {name=l382 lab=outb}
C {lab_pin.sym} 620 -120 0 1 {name=l383 lab=diode_b_2}
C {lab_pin.sym} 620 -150 0 1 {name=l384 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -50 0 0 {name=MDB3 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -80 0 1 {name=l385 lab=diode_b_2}
C {lab_pin.sym} 580 -50 0 0 {name=l386 lab=outb}
C {lab_pin.sym} 620 -20 0 1 {name=l387 lab=diode_b_3}
C {lab_pin.sym} 620 -50 0 1 {name=l388 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 50 0 0 {name=MDB4 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l389 lab=diode_b_3}
C {lab_pin.sym} 580 50 0 0 {name=l390 lab=outb}
C {lab_pin.sym} 620 80 0 1 {name=l391 lab=diode_b_4}
C {lab_pin.sym} 620 50 0 1 {name=l392 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 150 0 0 {name=MDB5 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 120 0 1 {name=l393 lab=diode_b_4}
C {lab_pin.sym} 580 150 0 0 {name=l394 lab=outb}
C {lab_pin.sym} 620 180 0 1 {name=l395 lab=diode_b_5}
C {lab_pin.sym} 620 150 0 1 {name=l396 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 250 0 0 {name=MDB6 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 220 0 1 {name=l397 lab=diode_b_5}
C {lab_pin.sym} 580 250 0 0 {name=l398 lab=outb}
C {lab_pin.sym} 620 280 0 1 {name=l399 lab=diode_b_6}
C {lab_pin.sym} 620 250 0 1 {name=l400 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 350 0 0 {name=MDB7 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 320 0 1 {name=l401 lab=diode_b_6}
C {lab_pin.sym} 580 350 0 0 {name=l402 lab=outb}
C {lab_pin.sym} 620 380 0 1 {name=l403 lab=diode_b_7}
C {lab_pin.sym} 620 350 0 1 {name=l404 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 450 0 0 {name=MDB8 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 420 0 1 {name=l405 lab=diode_b_7}
C {lab_pin.sym} 580 450 0 0 {name=l406 lab=outb}
C {lab_pin.sym} 620 480 0 1 {name=l407 lab=diode_b_8}
C {lab_pin.sym} 620 450 0 1 {name=l408 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 550 0 0 {name=MDB9 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 520 0 1 {name=l409 lab=diode_b_8}
C {lab_pin.sym} 580 550 0 0 {name=l410 lab=outb}
C {lab_pin.sym} 620 580 0 1 {name=l411 lab=diode_b_9}
C {lab_pin.sym} 620 550 0 1 {name=l412 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 650 0 0 {name=MDB10 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 620 0 1 {name=l413 lab=diode_b_9}
C {lab_pin.sym} 580 650 0 0 {name=l414 lab=outb}
C {lab_pin.sym} 620 680 0 1 {name=l415 lab=diode_b_10}
C {lab_pin.sym} 620 650 0 1 {name=l416 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 750 0 0 {name=MDB11 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 720 0 1 {name=l417 lab=diode_b_10}
C {lab_pin.sym} 580 750 0 0 {name=l418 lab=outb}
C {lab_pin.sym} 620 780 0 1 {name=l419 lab=diode_b_11}
C {lab_pin.sym} 620 750 0 1 {name=l420 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 850 0 0 {name=MDB12 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 820 0 1 {name=l421 lab=diode_b_11}
C {lab_pin.sym} 580 850 0 0 {name=l422 lab=outb}
C {lab_pin.sym} 620 880 0 1 {name=l423 lab=diode_b_12}
C {lab_pin.sym} 620 850 0 1 {name=l424 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 950 0 0 {name=MDB13 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 920 0 1 {name=l425 lab=diode_b_12}
C {lab_pin.sym} 580 950 0 0 {name=l426 lab=outb}
C {lab_pin.sym} 620 980 0 1 {name=l427 lab=diode_b_13}
C {lab_pin.sym} 620 950 0 1 {name=l428 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1050 0 0 {name=MDB14 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1020 0 1 {name=l429 lab=diode_b_13}
C {lab_pin.sym} 580 1050 0 0 {name=l430 lab=outb}
C {lab_pin.sym} 620 1080 0 1 {name=l431 lab=diode_b_14}
C {lab_pin.sym} 620 1050 0 1 {name=l432 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1150 0 0 {name=MDB15 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1120 0 1 {name=l433 lab=diode_b_14}
C {lab_pin.sym} 580 1150 0 0 {name=l434 lab=outb}
C {lab_pin.sym} 620 1180 0 1 {name=l435 lab=diode_b_15}
C {lab_pin.sym} 620 1150 0 1 {name=l436 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1250 0 0 {name=MDB16 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1220 0 1 {name=l437 lab=diode_b_15}
C {lab_pin.sym} 580 1250 0 0 {name=l438 lab=outb}
C {lab_pin.sym} 620 1280 0 1 {name=l439 lab=diode_b_16}
C {lab_pin.sym} 620 1250 0 1 {name=l440 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1350 0 0 {name=MDB17 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1320 0 1 {name=l441 lab=diode_b_16}
C {lab_pin.sym} 580 1350 0 0 {name=l442 lab=outb}
C {lab_pin.sym} 620 1380 0 1 {name=l443 lab=diode_b_17}
C {lab_pin.sym} 620 1350 0 1 {name=l444 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1450 0 0 {name=MDB18 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1420 0 1 {name=l445 lab=diode_b_17}
C {lab_pin.sym} 580 1450 0 0 {name=l446 lab=outb}
C {lab_pin.sym} 620 1480 0 1 {name=l447 lab=diode_b_18}
C {lab_pin.sym} 620 1450 0 1 {name=l448 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1550 0 0 {name=MDB19 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1520 0 1 {name=l449 lab=diode_b_18}
C {lab_pin.sym} 580 1550 0 0 {name=l450 lab=outb}
C {lab_pin.sym} 620 1580 0 1 {name=l451 lab=diode_b_19}
C {lab_pin.sym} 620 1550 0 1 {name=l452 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1650 0 0 {name=MDB20 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1620 0 1 {name=l453 lab=diode_b_19}
C {lab_pin.sym} 580 1650 0 0 {name=l454 lab=outb}
C {lab_pin.sym} 620 1680 0 1 {name=l455 lab=diode_b_20}
C {lab_pin.sym} 620 1650 0 1 {name=l456 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1750 0 0 {name=MDB21 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1720 0 1 {name=l457 lab=diode_b_20}
C {lab_pin.sym} 580 1750 0 0 {name=l458 lab=outb}
C {lab_pin.sym} 620 1780 0 1 {name=l459 lab=diode_b_21}
C {lab_pin.sym} 620 1750 0 1 {name=l460 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1850 0 0 {name=MDB22 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1820 0 1 {name=l461 lab=diode_b_21}
C {lab_pin.sym} 580 1850 0 0 {name=l462 lab=outb}
C {lab_pin.sym} 620 1880 0 1 {name=l463 lab=diode_b_22}
C {lab_pin.sym} 620 1850 0 1 {name=l464 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1950 0 0 {name=MDB23 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 1920 0 1 {name=l465 lab=diode_b_22}
C {lab_pin.sym} 580 1950 0 0 {name=l466 lab=outb}
C {lab_pin.sym} 620 1980 0 1 {name=l467 lab=diode_b_23}
C {lab_pin.sym} 620 1950 0 1 {name=l468 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2050 0 0 {name=MDB24 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2020 0 1 {name=l469 lab=diode_b_23}
C {lab_pin.sym} 580 2050 0 0 {name=l470 lab=outb}
C {lab_pin.sym} 620 2080 0 1 {name=l471 lab=diode_b_24}
C {lab_pin.sym} 620 2050 0 1 {name=l472 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2150 0 0 {name=MDB25 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2120 0 1 {name=l473 lab=diode_b_24}
C {lab_pin.sym} 580 2150 0 0 {name=l474 lab=outb}
C {lab_pin.sym} 620 2180 0 1 {name=l475 lab=diode_b_25}
C {lab_pin.sym} 620 2150 0 1 {name=l476 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2250 0 0 {name=MDB26 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2220 0 1 {name=l477 lab=diode_b_25}
C {lab_pin.sym} 580 2250 0 0 {name=l478 lab=outb}
C {lab_pin.sym} 620 2280 0 1 {name=l479 lab=diode_b_26}
C {lab_pin.sym} 620 2250 0 1 {name=l480 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2350 0 0 {name=MDB27 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2320 0 1 {name=l481 lab=diode_b_26}
C {lab_pin.sym} 580 2350 0 0 {name=l482 lab=outb}
C {lab_pin.sym} 620 2380 0 1 {name=l483 lab=diode_b_27}
C {lab_pin.sym} 620 2350 0 1 {name=l484 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2450 0 0 {name=MDB28 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2420 0 1 {name=l485 lab=diode_b_27}
C {lab_pin.sym} 580 2450 0 0 {name=l486 lab=outb}
C {lab_pin.sym} 620 2480 0 1 {name=l487 lab=diode_b_28}
C {lab_pin.sym} 620 2450 0 1 {name=l488 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 2550 0 0 {name=MDB29 W=0.42 L=0.6 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 2520 0 1 {name=l489 lab=diode_b_28}
C {lab_pin.sym} 580 2550 0 0 {name=l490 lab=outb}
C {lab_pin.sym} 620 2580 0 1 {name=l491 lab=VSS}
C {lab_pin.sym} 620 2550 0 1 {name=l492 lab=VSS}
T {diode, 29 units} 580 -320 0 0 0.2 0.2 {}
T {units W 0.42 L 0.6 in series; beta = 29/28.5 sets 37 mV of hysteresis at VDD} 820 -280 0 0 0.2 0.2 {}
T {IC about 13 at the trip (135 nA a stack), low gm/ID against load mismatch} 820 -250 0 0 0.2 0.2 {}
T {common-source stage} 1180 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -850 0 0 {name=ML1 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 1 {name=l493 lab=VDD}
C {lab_pin.sym} 1180 -850 0 0 {name=l494 lab=pbias}
C {lab_pin.sym} 1220 -820 0 1 {name=l495 lab=cs_out}
C {lab_pin.sym} 1220 -850 0 1 {name=l496 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 -850 0 0 {name=ML2 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 1 {name=l497 lab=VDD}
C {lab_pin.sym} 1380 -850 0 0 {name=l498 lab=pbias}
C {lab_pin.sym} 1420 -820 0 1 {name=l499 lab=cs_out}
C {lab_pin.sym} 1420 -850 0 1 {name=l500 lab=VDD}
T {IC 0.14, two pbias units, 360 to 400 nA pull-up} 1620 -870 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -550 0 0 {name=MCS W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 1 {name=l501 lab=cs_out}
C {lab_pin.sym} 1180 -550 0 0 {name=l502 lab=outa}
C {lab_pin.sym} 1220 -520 0 1 {name=l503 lab=VSS}
C {lab_pin.sym} 1220 -550 0 1 {name=l504 lab=VSS}
T {lvt like the loads so its trip tracks them, over 10 uA with outa high} 1240 -590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -550 0 0 {name=MCD W=2 L=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -580 0 1 {name=l505 lab=VSS}
C {lab_pin.sym} 1380 -550 0 0 {name=l506 lab=outb}
C {lab_pin.sym} 1420 -520 0 1 {name=l507 lab=VSS}
C {lab_pin.sym} 1420 -550 0 1 {name=l508 lab=VSS}
T {dummy, matches the gate load on outb} 1440 -520 0 0 0.2 0.2 {}
