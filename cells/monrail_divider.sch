v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -1400 -380 0 0 {name=p2 lab=VSS}
C {ipin.sym} -1400 -360 0 0 {name=p3 lab=TRIM0}
C {ipin.sym} -1400 -340 0 0 {name=p4 lab=TRIM1}
C {ipin.sym} -1400 -320 0 0 {name=p5 lab=TRIM2}
C {ipin.sym} -1400 -300 0 0 {name=p6 lab=TRIM3}
C {ipin.sym} -1400 -280 0 0 {name=p7 lab=TRIM4}
C {opin.sym} -1400 -260 0 0 {name=p8 lab=vdiv}
T {written by cells/divider_units.py, edit the script and not this file} -1400 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 0 0 0 {name=R1 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=t1}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=VDD}
T {bit 0 segment, 1 unit} 0 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 0 0 0 {name=M1 W=48 L=0.2 nf=8 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 -30 0 1 {name=l4 lab=VDD}
C {lab_pin.sym} -320 0 0 0 {name=l5 lab=g0}
C {lab_pin.sym} -280 30 0 1 {name=l6 lab=t1}
C {lab_pin.sym} -280 0 0 1 {name=l7 lab=VDD}
T {bit 0 switch, triode, W 48 = 16 x 3} -420 50 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 0 0 0 {name=M2 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 -30 0 1 {name=l8 lab=VDD}
C {lab_pin.sym} -920 0 0 0 {name=l9 lab=TRIM0}
C {lab_pin.sym} -880 30 0 1 {name=l10 lab=trim0_n}
C {lab_pin.sym} -880 0 0 1 {name=l11 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 100 0 0 {name=M3 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 70 0 1 {name=l12 lab=trim0_n}
C {lab_pin.sym} -920 100 0 0 {name=l13 lab=TRIM0}
C {lab_pin.sym} -880 130 0 1 {name=l14 lab=VSS}
C {lab_pin.sym} -880 100 0 1 {name=l15 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 0 0 0 {name=M4 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 -30 0 1 {name=l16 lab=VDD}
C {lab_pin.sym} -620 0 0 0 {name=l17 lab=trim0_n}
C {lab_pin.sym} -580 30 0 1 {name=l18 lab=g0}
C {lab_pin.sym} -580 0 0 1 {name=l19 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 100 0 0 {name=M5 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 70 0 1 {name=l20 lab=g0}
C {lab_pin.sym} -620 100 0 0 {name=l21 lab=trim0_n}
C {lab_pin.sym} -580 130 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} -580 100 0 1 {name=l23 lab=VSS}
T {bit 0 driver, static buffer} -960 150 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 400 0 0 {name=R2 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 370 0 1 {name=l24 lab=t1}
C {lab_pin.sym} 0 430 0 1 {name=l25 lab=s1_1}
C {lab_pin.sym} -20 400 0 0 {name=l26 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 100 400 0 0 {name=R3 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 370 0 1 {name=l27 lab=s1_1}
C {lab_pin.sym} 100 430 0 1 {name=l28 lab=t2}
C {lab_pin.sym} 80 400 0 0 {name=l29 lab=VDD}
T {bit 1 segment, 2 units} 0 310 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 400 0 0 {name=M6 W=24 L=0.2 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 370 0 1 {name=l30 lab=t1}
C {lab_pin.sym} -320 400 0 0 {name=l31 lab=g1}
C {lab_pin.sym} -280 430 0 1 {name=l32 lab=t2}
C {lab_pin.sym} -280 400 0 1 {name=l33 lab=VDD}
T {bit 1 switch, triode, W 24 = 8 x 3} -420 450 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 400 0 0 {name=M7 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 370 0 1 {name=l34 lab=VDD}
C {lab_pin.sym} -920 400 0 0 {name=l35 lab=TRIM1}
C {lab_pin.sym} -880 430 0 1 {name=l36 lab=trim1_n}
C {lab_pin.sym} -880 400 0 1 {name=l37 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 500 0 0 {name=M8 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 470 0 1 {name=l38 lab=trim1_n}
C {lab_pin.sym} -920 500 0 0 {name=l39 lab=TRIM1}
C {lab_pin.sym} -880 530 0 1 {name=l40 lab=VSS}
C {lab_pin.sym} -880 500 0 1 {name=l41 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 400 0 0 {name=M9 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 370 0 1 {name=l42 lab=VDD}
C {lab_pin.sym} -620 400 0 0 {name=l43 lab=trim1_n}
C {lab_pin.sym} -580 430 0 1 {name=l44 lab=g1}
C {lab_pin.sym} -580 400 0 1 {name=l45 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 500 0 0 {name=M10 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 470 0 1 {name=l46 lab=g1}
C {lab_pin.sym} -620 500 0 0 {name=l47 lab=trim1_n}
C {lab_pin.sym} -580 530 0 1 {name=l48 lab=VSS}
C {lab_pin.sym} -580 500 0 1 {name=l49 lab=VSS}
T {bit 1 driver, static buffer} -960 550 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 800 0 0 {name=R4 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 1 {name=l50 lab=t2}
C {lab_pin.sym} 0 830 0 1 {name=l51 lab=s2_1}
C {lab_pin.sym} -20 800 0 0 {name=l52 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 100 800 0 0 {name=R5 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 770 0 1 {name=l53 lab=s2_1}
C {lab_pin.sym} 100 830 0 1 {name=l54 lab=s2_2}
C {lab_pin.sym} 80 800 0 0 {name=l55 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 200 800 0 0 {name=R6 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 1 {name=l56 lab=s2_2}
C {lab_pin.sym} 200 830 0 1 {name=l57 lab=s2_3}
C {lab_pin.sym} 180 800 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 300 800 0 0 {name=R7 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 770 0 1 {name=l59 lab=s2_3}
C {lab_pin.sym} 300 830 0 1 {name=l60 lab=t3}
C {lab_pin.sym} 280 800 0 0 {name=l61 lab=VDD}
T {bit 2 segment, 4 units} 0 710 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 800 0 0 {name=M11 W=12 L=0.2 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 770 0 1 {name=l62 lab=t2}
C {lab_pin.sym} -320 800 0 0 {name=l63 lab=g2}
C {lab_pin.sym} -280 830 0 1 {name=l64 lab=t3}
C {lab_pin.sym} -280 800 0 1 {name=l65 lab=VDD}
T {bit 2 switch, triode, W 12 = 4 x 3} -420 850 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 800 0 0 {name=M12 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 770 0 1 {name=l66 lab=VDD}
C {lab_pin.sym} -920 800 0 0 {name=l67 lab=TRIM2}
C {lab_pin.sym} -880 830 0 1 {name=l68 lab=trim2_n}
C {lab_pin.sym} -880 800 0 1 {name=l69 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 900 0 0 {name=M13 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 870 0 1 {name=l70 lab=trim2_n}
C {lab_pin.sym} -920 900 0 0 {name=l71 lab=TRIM2}
C {lab_pin.sym} -880 930 0 1 {name=l72 lab=VSS}
C {lab_pin.sym} -880 900 0 1 {name=l73 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 800 0 0 {name=M14 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 770 0 1 {name=l74 lab=VDD}
C {lab_pin.sym} -620 800 0 0 {name=l75 lab=trim2_n}
C {lab_pin.sym} -580 830 0 1 {name=l76 lab=g2}
C {lab_pin.sym} -580 800 0 1 {name=l77 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 900 0 0 {name=M15 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 870 0 1 {name=l78 lab=g2}
C {lab_pin.sym} -620 900 0 0 {name=l79 lab=trim2_n}
C {lab_pin.sym} -580 930 0 1 {name=l80 lab=VSS}
C {lab_pin.sym} -580 900 0 1 {name=l81 lab=VSS}
T {bit 2 driver, static buffer} -960 950 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1200 0 0 {name=R8 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l82 lab=t3}
C {lab_pin.sym} 0 1230 0 1 {name=l83 lab=s4_1}
C {lab_pin.sym} -20 1200 0 0 {name=l84 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 100 1200 0 0 {name=R9 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1170 0 1 {name=l85 lab=s4_1}
C {lab_pin.sym} 100 1230 0 1 {name=l86 lab=s4_2}
C {lab_pin.sym} 80 1200 0 0 {name=l87 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1200 0 0 {name=R10 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1170 0 1 {name=l88 lab=s4_2}
C {lab_pin.sym} 200 1230 0 1 {name=l89 lab=s4_3}
C {lab_pin.sym} 180 1200 0 0 {name=l90 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1200 0 0 {name=R11 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1170 0 1 {name=l91 lab=s4_3}
C {lab_pin.sym} 300 1230 0 1 {name=l92 lab=s4_4}
C {lab_pin.sym} 280 1200 0 0 {name=l93 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1200 0 0 {name=R12 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 1 {name=l94 lab=s4_4}
C {lab_pin.sym} 400 1230 0 1 {name=l95 lab=s4_5}
C {lab_pin.sym} 380 1200 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 500 1200 0 0 {name=R13 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1170 0 1 {name=l97 lab=s4_5}
C {lab_pin.sym} 500 1230 0 1 {name=l98 lab=s4_6}
C {lab_pin.sym} 480 1200 0 0 {name=l99 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1200 0 0 {name=R14 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1170 0 1 {name=l100 lab=s4_6}
C {lab_pin.sym} 600 1230 0 1 {name=l101 lab=s4_7}
C {lab_pin.sym} 580 1200 0 0 {name=l102 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 700 1200 0 0 {name=R15 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1170 0 1 {name=l103 lab=s4_7}
C {lab_pin.sym} 700 1230 0 1 {name=l104 lab=s4_8}
C {lab_pin.sym} 680 1200 0 0 {name=l105 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 800 1200 0 0 {name=R16 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 1 {name=l106 lab=s4_8}
C {lab_pin.sym} 800 1230 0 1 {name=l107 lab=s4_9}
C {lab_pin.sym} 780 1200 0 0 {name=l108 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 900 1200 0 0 {name=R17 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1170 0 1 {name=l109 lab=s4_9}
C {lab_pin.sym} 900 1230 0 1 {name=l110 lab=s4_10}
C {lab_pin.sym} 880 1200 0 0 {name=l111 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 1200 0 0 {name=R18 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 1170 0 1 {name=l112 lab=s4_10}
C {lab_pin.sym} 1000 1230 0 1 {name=l113 lab=s4_11}
C {lab_pin.sym} 980 1200 0 0 {name=l114 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 1200 0 0 {name=R19 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 1170 0 1 {name=l115 lab=s4_11}
C {lab_pin.sym} 1100 1230 0 1 {name=l116 lab=s4_12}
C {lab_pin.sym} 1080 1200 0 0 {name=l117 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 1200 0 0 {name=R20 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 1 {name=l118 lab=s4_12}
C {lab_pin.sym} 1200 1230 0 1 {name=l119 lab=s4_13}
C {lab_pin.sym} 1180 1200 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 1200 0 0 {name=R21 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 1170 0 1 {name=l121 lab=s4_13}
C {lab_pin.sym} 1300 1230 0 1 {name=l122 lab=s4_14}
C {lab_pin.sym} 1280 1200 0 0 {name=l123 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 1200 0 0 {name=R22 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1170 0 1 {name=l124 lab=s4_14}
C {lab_pin.sym} 1400 1230 0 1 {name=l125 lab=s4_15}
C {lab_pin.sym} 1380 1200 0 0 {name=l126 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 1200 0 0 {name=R23 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 1170 0 1 {name=l127 lab=s4_15}
C {lab_pin.sym} 1500 1230 0 1 {name=l128 lab=t4}
C {lab_pin.sym} 1480 1200 0 0 {name=l129 lab=VDD}
T {bit 4 segment, 16 units} 0 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1200 0 0 {name=M16 W=3 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1170 0 1 {name=l130 lab=t3}
C {lab_pin.sym} -320 1200 0 0 {name=l131 lab=g4}
C {lab_pin.sym} -280 1230 0 1 {name=l132 lab=t4}
C {lab_pin.sym} -280 1200 0 1 {name=l133 lab=VDD}
T {bit 4 switch, triode, W 3 = 1 x 3} -420 1250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -600 1200 0 0 {name=M17 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1170 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} -620 1200 0 0 {name=l135 lab=TRIM4}
C {lab_pin.sym} -580 1230 0 1 {name=l136 lab=g4}
C {lab_pin.sym} -580 1200 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 1300 0 0 {name=M18 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1270 0 1 {name=l138 lab=g4}
C {lab_pin.sym} -620 1300 0 0 {name=l139 lab=TRIM4}
C {lab_pin.sym} -580 1330 0 1 {name=l140 lab=VSS}
C {lab_pin.sym} -580 1300 0 1 {name=l141 lab=VSS}
T {bit 4 driver, one inverter: the segment is in when TRIM4 is 0} -960 1350 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 1600 0 0 {name=R24 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1570 0 1 {name=l142 lab=t4}
C {lab_pin.sym} 0 1630 0 1 {name=l143 lab=s3_1}
C {lab_pin.sym} -20 1600 0 0 {name=l144 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 100 1600 0 0 {name=R25 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1570 0 1 {name=l145 lab=s3_1}
C {lab_pin.sym} 100 1630 0 1 {name=l146 lab=s3_2}
C {lab_pin.sym} 80 1600 0 0 {name=l147 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 200 1600 0 0 {name=R26 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1570 0 1 {name=l148 lab=s3_2}
C {lab_pin.sym} 200 1630 0 1 {name=l149 lab=s3_3}
C {lab_pin.sym} 180 1600 0 0 {name=l150 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 300 1600 0 0 {name=R27 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1570 0 1 {name=l151 lab=s3_3}
C {lab_pin.sym} 300 1630 0 1 {name=l152 lab=s3_4}
C {lab_pin.sym} 280 1600 0 0 {name=l153 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 400 1600 0 0 {name=R28 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1570 0 1 {name=l154 lab=s3_4}
C {lab_pin.sym} 400 1630 0 1 {name=l155 lab=s3_5}
C {lab_pin.sym} 380 1600 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 500 1600 0 0 {name=R29 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 1570 0 1 {name=l157 lab=s3_5}
C {lab_pin.sym} 500 1630 0 1 {name=l158 lab=s3_6}
C {lab_pin.sym} 480 1600 0 0 {name=l159 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 600 1600 0 0 {name=R30 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1570 0 1 {name=l160 lab=s3_6}
C {lab_pin.sym} 600 1630 0 1 {name=l161 lab=s3_7}
C {lab_pin.sym} 580 1600 0 0 {name=l162 lab=VDD}
C {sky130_fd_pr/res_xhigh_po.sym} 700 1600 0 0 {name=R31 W=5.73 L=66.9 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1570 0 1 {name=l163 lab=s3_7}
C {lab_pin.sym} 700 1630 0 1 {name=l164 lab=t5}
C {lab_pin.sym} 680 1600 0 0 {name=l165 lab=VDD}
T {bit 3 segment, 8 units} 0 1510 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -300 1600 0 0 {name=M19 W=6 L=0.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -280 1570 0 1 {name=l166 lab=t4}
C {lab_pin.sym} -320 1600 0 0 {name=l167 lab=g3}
C {lab_pin.sym} -280 1630 0 1 {name=l168 lab=t5}
C {lab_pin.sym} -280 1600 0 1 {name=l169 lab=VDD}
T {bit 3 switch, triode, W 6 = 2 x 3} -420 1650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -900 1600 0 0 {name=M20 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 1570 0 1 {name=l170 lab=VDD}
C {lab_pin.sym} -920 1600 0 0 {name=l171 lab=TRIM3}
C {lab_pin.sym} -880 1630 0 1 {name=l172 lab=trim3_n}
C {lab_pin.sym} -880 1600 0 1 {name=l173 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -900 1700 0 0 {name=M21 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -880 1670 0 1 {name=l174 lab=trim3_n}
C {lab_pin.sym} -920 1700 0 0 {name=l175 lab=TRIM3}
C {lab_pin.sym} -880 1730 0 1 {name=l176 lab=VSS}
C {lab_pin.sym} -880 1700 0 1 {name=l177 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} -600 1600 0 0 {name=M22 W=0.42 L=0.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1570 0 1 {name=l178 lab=VDD}
C {lab_pin.sym} -620 1600 0 0 {name=l179 lab=trim3_n}
C {lab_pin.sym} -580 1630 0 1 {name=l180 lab=g3}
C {lab_pin.sym} -580 1600 0 1 {name=l181 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} -600 1700 0 0 {name=M23 W=0.42 L=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -580 1670 0 1 {name=l182 lab=g3}
C {lab_pin.sym} -620 1700 0 0 {name=l183 lab=trim3_n}
C {lab_pin.sym} -580 1730 0 1 {name=l184 lab=VSS}
C {lab_pin.sym} -580 1700 0 1 {name=l185 lab=VSS}
T {bit 3 driver, static buffer} -960 1750 0 0 0.2 0.2 {}
T {drivers: minimum W, L 0.5 because a pfet_01v8 at L 0.15 leaks
tens of nA at ff 85 C; no current flows once the code is set} -1000 -160 0 0 0.2 0.2 {}
T {switches: L 0.2 keeps the off leakage of the 16-unit switch at ff 85 C
near 0.1 nA (a few nA at L 0.15) with Ron still low at ss -40 C.
W halves from bit to bit, so Ron doubles as the segment does. Bit 4 sits
between bits 2 and 3: at the mid-scale step three switches near VDD and one
below bit 4 turn on, their gate drive averages that of bit 4, and
Ron0+Ron1+Ron2+Ron3-Ron4 stays near 0 at every corner} -600 -340 0 0 0.2 0.2 {}
T {trim unit: res_xhigh_po W 5.73 L 66.9, 23.6 k, 0.3 % under a fixed unit. Sigma 0.24 %
(4.64 % / sqrt(W L)) keeps the spread of the 16 against 15 unit step at mid-scale inside the
2 to 3 % of a step left under 0.8 %. L is set for a mean step of 0.778 % of the centre threshold,
just over 12 % of reach in 15.5 steps. W 5.73 is a standard width of the PDK.
Body on VDD (an n-well in the layout): the well capacitance of the segments then follows a
supply step, where on the substrate it holds up the top of the string and slows the assertion} 0 -480 0 0 0.2 0.2 {}
T {fixed unit: res_xhigh_po W 1.41 L 16, about 24 k. The trim removes their mismatch, so they
stay small, and L 16 keeps the distributed RC of the string, and the assertion delay, short} 0 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2000 0 0 {name=R32 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1970 0 1 {name=l186 lab=t5}
C {lab_pin.sym} 0 2030 0 1 {name=l187 lab=u1}
C {lab_pin.sym} -20 2000 0 0 {name=l188 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 2000 0 0 {name=R33 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 1970 0 1 {name=l189 lab=t5}
C {lab_pin.sym} 100 2030 0 1 {name=l190 lab=um}
C {lab_pin.sym} 80 2000 0 0 {name=l191 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2000 0 0 {name=R34 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 1970 0 1 {name=l192 lab=um}
C {lab_pin.sym} 200 2030 0 1 {name=l193 lab=u1}
C {lab_pin.sym} 180 2000 0 0 {name=l194 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2200 0 0 {name=R35 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2170 0 1 {name=l195 lab=u1}
C {lab_pin.sym} 0 2230 0 1 {name=l196 lab=u2}
C {lab_pin.sym} -20 2200 0 0 {name=l197 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 2200 0 0 {name=R36 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 2170 0 1 {name=l198 lab=u2}
C {lab_pin.sym} 100 2230 0 1 {name=l199 lab=u3}
C {lab_pin.sym} 80 2200 0 0 {name=l200 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2200 0 0 {name=R37 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2170 0 1 {name=l201 lab=u3}
C {lab_pin.sym} 200 2230 0 1 {name=l202 lab=u4}
C {lab_pin.sym} 180 2200 0 0 {name=l203 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 2200 0 0 {name=R38 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2170 0 1 {name=l204 lab=u4}
C {lab_pin.sym} 300 2230 0 1 {name=l205 lab=u5}
C {lab_pin.sym} 280 2200 0 0 {name=l206 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2200 0 0 {name=R39 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2170 0 1 {name=l207 lab=u5}
C {lab_pin.sym} 400 2230 0 1 {name=l208 lab=u6}
C {lab_pin.sym} 380 2200 0 0 {name=l209 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 2200 0 0 {name=R40 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2170 0 1 {name=l210 lab=u6}
C {lab_pin.sym} 500 2230 0 1 {name=l211 lab=u7}
C {lab_pin.sym} 480 2200 0 0 {name=l212 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2200 0 0 {name=R41 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2170 0 1 {name=l213 lab=u7}
C {lab_pin.sym} 600 2230 0 1 {name=l214 lab=u8}
C {lab_pin.sym} 580 2200 0 0 {name=l215 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 2200 0 0 {name=R42 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2170 0 1 {name=l216 lab=u8}
C {lab_pin.sym} 700 2230 0 1 {name=l217 lab=u9}
C {lab_pin.sym} 680 2200 0 0 {name=l218 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2200 0 0 {name=R43 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2170 0 1 {name=l219 lab=u9}
C {lab_pin.sym} 800 2230 0 1 {name=l220 lab=u10}
C {lab_pin.sym} 780 2200 0 0 {name=l221 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 2200 0 0 {name=R44 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2170 0 1 {name=l222 lab=u10}
C {lab_pin.sym} 900 2230 0 1 {name=l223 lab=u11}
C {lab_pin.sym} 880 2200 0 0 {name=l224 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2200 0 0 {name=R45 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2170 0 1 {name=l225 lab=u11}
C {lab_pin.sym} 1000 2230 0 1 {name=l226 lab=u12}
C {lab_pin.sym} 980 2200 0 0 {name=l227 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 2200 0 0 {name=R46 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 2170 0 1 {name=l228 lab=u12}
C {lab_pin.sym} 1100 2230 0 1 {name=l229 lab=u13}
C {lab_pin.sym} 1080 2200 0 0 {name=l230 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2200 0 0 {name=R47 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2170 0 1 {name=l231 lab=u13}
C {lab_pin.sym} 1200 2230 0 1 {name=l232 lab=u14}
C {lab_pin.sym} 1180 2200 0 0 {name=l233 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2200 0 0 {name=R48 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2170 0 1 {name=l234 lab=u14}
C {lab_pin.sym} 1300 2230 0 1 {name=l235 lab=u15}
C {lab_pin.sym} 1280 2200 0 0 {name=l236 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2200 0 0 {name=R49 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2170 0 1 {name=l237 lab=u15}
C {lab_pin.sym} 1400 2230 0 1 {name=l238 lab=u16}
C {lab_pin.sym} 1380 2200 0 0 {name=l239 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 2200 0 0 {name=R50 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2170 0 1 {name=l240 lab=u16}
C {lab_pin.sym} 1500 2230 0 1 {name=l241 lab=u17}
C {lab_pin.sym} 1480 2200 0 0 {name=l242 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2400 0 0 {name=R51 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 1 {name=l243 lab=u17}
C {lab_pin.sym} 0 2430 0 1 {name=l244 lab=u18}
C {lab_pin.sym} -20 2400 0 0 {name=l245 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 2400 0 0 {name=R52 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 2370 0 1 {name=l246 lab=u18}
C {lab_pin.sym} 100 2430 0 1 {name=l247 lab=u19}
C {lab_pin.sym} 80 2400 0 0 {name=l248 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2400 0 0 {name=R53 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2370 0 1 {name=l249 lab=u19}
C {lab_pin.sym} 200 2430 0 1 {name=l250 lab=u20}
C {lab_pin.sym} 180 2400 0 0 {name=l251 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 2400 0 0 {name=R54 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2370 0 1 {name=l252 lab=u20}
C {lab_pin.sym} 300 2430 0 1 {name=l253 lab=u21}
C {lab_pin.sym} 280 2400 0 0 {name=l254 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2400 0 0 {name=R55 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 1 {name=l255 lab=u21}
C {lab_pin.sym} 400 2430 0 1 {name=l256 lab=u22}
C {lab_pin.sym} 380 2400 0 0 {name=l257 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 2400 0 0 {name=R56 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2370 0 1 {name=l258 lab=u22}
C {lab_pin.sym} 500 2430 0 1 {name=l259 lab=u23}
C {lab_pin.sym} 480 2400 0 0 {name=l260 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2400 0 0 {name=R57 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2370 0 1 {name=l261 lab=u23}
C {lab_pin.sym} 600 2430 0 1 {name=l262 lab=u24}
C {lab_pin.sym} 580 2400 0 0 {name=l263 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 2400 0 0 {name=R58 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2370 0 1 {name=l264 lab=u24}
C {lab_pin.sym} 700 2430 0 1 {name=l265 lab=u25}
C {lab_pin.sym} 680 2400 0 0 {name=l266 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2400 0 0 {name=R59 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2370 0 1 {name=l267 lab=u25}
C {lab_pin.sym} 800 2430 0 1 {name=l268 lab=u26}
C {lab_pin.sym} 780 2400 0 0 {name=l269 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 2400 0 0 {name=R60 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2370 0 1 {name=l270 lab=u26}
C {lab_pin.sym} 900 2430 0 1 {name=l271 lab=u27}
C {lab_pin.sym} 880 2400 0 0 {name=l272 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2400 0 0 {name=R61 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2370 0 1 {name=l273 lab=u27}
C {lab_pin.sym} 1000 2430 0 1 {name=l274 lab=u28}
C {lab_pin.sym} 980 2400 0 0 {name=l275 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 2400 0 0 {name=R62 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 2370 0 1 {name=l276 lab=u28}
C {lab_pin.sym} 1100 2430 0 1 {name=l277 lab=u29}
C {lab_pin.sym} 1080 2400 0 0 {name=l278 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2400 0 0 {name=R63 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2370 0 1 {name=l279 lab=u29}
C {lab_pin.sym} 1200 2430 0 1 {name=l280 lab=u30}
C {lab_pin.sym} 1180 2400 0 0 {name=l281 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2400 0 0 {name=R64 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2370 0 1 {name=l282 lab=u30}
C {lab_pin.sym} 1300 2430 0 1 {name=l283 lab=u31}
C {lab_pin.sym} 1280 2400 0 0 {name=l284 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2400 0 0 {name=R65 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2370 0 1 {name=l285 lab=u31}
C {lab_pin.sym} 1400 2430 0 1 {name=l286 lab=u32}
C {lab_pin.sym} 1380 2400 0 0 {name=l287 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 2400 0 0 {name=R66 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2370 0 1 {name=l288 lab=u32}
C {lab_pin.sym} 1500 2430 0 1 {name=l289 lab=u33}
C {lab_pin.sym} 1480 2400 0 0 {name=l290 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2600 0 0 {name=R67 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2570 0 1 {name=l291 lab=u33}
C {lab_pin.sym} 0 2630 0 1 {name=l292 lab=u34}
C {lab_pin.sym} -20 2600 0 0 {name=l293 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 2600 0 0 {name=R68 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 2570 0 1 {name=l294 lab=u34}
C {lab_pin.sym} 100 2630 0 1 {name=l295 lab=u35}
C {lab_pin.sym} 80 2600 0 0 {name=l296 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2600 0 0 {name=R69 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2570 0 1 {name=l297 lab=u35}
C {lab_pin.sym} 200 2630 0 1 {name=l298 lab=u36}
C {lab_pin.sym} 180 2600 0 0 {name=l299 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 2600 0 0 {name=R70 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2570 0 1 {name=l300 lab=u36}
C {lab_pin.sym} 300 2630 0 1 {name=l301 lab=u37}
C {lab_pin.sym} 280 2600 0 0 {name=l302 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2600 0 0 {name=R71 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2570 0 1 {name=l303 lab=u37}
C {lab_pin.sym} 400 2630 0 1 {name=l304 lab=u38}
C {lab_pin.sym} 380 2600 0 0 {name=l305 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 2600 0 0 {name=R72 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2570 0 1 {name=l306 lab=u38}
C {lab_pin.sym} 500 2630 0 1 {name=l307 lab=u39}
C {lab_pin.sym} 480 2600 0 0 {name=l308 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2600 0 0 {name=R73 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2570 0 1 {name=l309 lab=u39}
C {lab_pin.sym} 600 2630 0 1 {name=l310 lab=u40}
C {lab_pin.sym} 580 2600 0 0 {name=l311 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 2600 0 0 {name=R74 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2570 0 1 {name=l312 lab=u40}
C {lab_pin.sym} 700 2630 0 1 {name=l313 lab=u41}
C {lab_pin.sym} 680 2600 0 0 {name=l314 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2600 0 0 {name=R75 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2570 0 1 {name=l315 lab=u41}
C {lab_pin.sym} 800 2630 0 1 {name=l316 lab=u42}
C {lab_pin.sym} 780 2600 0 0 {name=l317 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 2600 0 0 {name=R76 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2570 0 1 {name=l318 lab=u42}
C {lab_pin.sym} 900 2630 0 1 {name=l319 lab=u43}
C {lab_pin.sym} 880 2600 0 0 {name=l320 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2600 0 0 {name=R77 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2570 0 1 {name=l321 lab=u43}
C {lab_pin.sym} 1000 2630 0 1 {name=l322 lab=u44}
C {lab_pin.sym} 980 2600 0 0 {name=l323 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 2600 0 0 {name=R78 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 2570 0 1 {name=l324 lab=u44}
C {lab_pin.sym} 1100 2630 0 1 {name=l325 lab=u45}
C {lab_pin.sym} 1080 2600 0 0 {name=l326 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2600 0 0 {name=R79 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2570 0 1 {name=l327 lab=u45}
C {lab_pin.sym} 1200 2630 0 1 {name=l328 lab=u46}
C {lab_pin.sym} 1180 2600 0 0 {name=l329 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2600 0 0 {name=R80 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2570 0 1 {name=l330 lab=u46}
C {lab_pin.sym} 1300 2630 0 1 {name=l331 lab=u47}
C {lab_pin.sym} 1280 2600 0 0 {name=l332 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2600 0 0 {name=R81 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2570 0 1 {name=l333 lab=u47}
C {lab_pin.sym} 1400 2630 0 1 {name=l334 lab=u48}
C {lab_pin.sym} 1380 2600 0 0 {name=l335 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 2600 0 0 {name=R82 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2570 0 1 {name=l336 lab=u48}
C {lab_pin.sym} 1500 2630 0 1 {name=l337 lab=u49}
C {lab_pin.sym} 1480 2600 0 0 {name=l338 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 2800 0 0 {name=R83 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2770 0 1 {name=l339 lab=u49}
C {lab_pin.sym} 0 2830 0 1 {name=l340 lab=u50}
C {lab_pin.sym} -20 2800 0 0 {name=l341 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 2800 0 0 {name=R84 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 2770 0 1 {name=l342 lab=u50}
C {lab_pin.sym} 100 2830 0 1 {name=l343 lab=u51}
C {lab_pin.sym} 80 2800 0 0 {name=l344 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 2800 0 0 {name=R85 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2770 0 1 {name=l345 lab=u51}
C {lab_pin.sym} 200 2830 0 1 {name=l346 lab=u52}
C {lab_pin.sym} 180 2800 0 0 {name=l347 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 2800 0 0 {name=R86 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2770 0 1 {name=l348 lab=u52}
C {lab_pin.sym} 300 2830 0 1 {name=l349 lab=u53}
C {lab_pin.sym} 280 2800 0 0 {name=l350 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 2800 0 0 {name=R87 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2770 0 1 {name=l351 lab=u53}
C {lab_pin.sym} 400 2830 0 1 {name=l352 lab=u54}
C {lab_pin.sym} 380 2800 0 0 {name=l353 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 2800 0 0 {name=R88 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2770 0 1 {name=l354 lab=u54}
C {lab_pin.sym} 500 2830 0 1 {name=l355 lab=u55}
C {lab_pin.sym} 480 2800 0 0 {name=l356 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 2800 0 0 {name=R89 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2770 0 1 {name=l357 lab=u55}
C {lab_pin.sym} 600 2830 0 1 {name=l358 lab=u56}
C {lab_pin.sym} 580 2800 0 0 {name=l359 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 2800 0 0 {name=R90 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2770 0 1 {name=l360 lab=u56}
C {lab_pin.sym} 700 2830 0 1 {name=l361 lab=u57}
C {lab_pin.sym} 680 2800 0 0 {name=l362 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 2800 0 0 {name=R91 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2770 0 1 {name=l363 lab=u57}
C {lab_pin.sym} 800 2830 0 1 {name=l364 lab=u58}
C {lab_pin.sym} 780 2800 0 0 {name=l365 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 2800 0 0 {name=R92 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2770 0 1 {name=l366 lab=u58}
C {lab_pin.sym} 900 2830 0 1 {name=l367 lab=u59}
C {lab_pin.sym} 880 2800 0 0 {name=l368 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 2800 0 0 {name=R93 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2770 0 1 {name=l369 lab=u59}
C {lab_pin.sym} 1000 2830 0 1 {name=l370 lab=u60}
C {lab_pin.sym} 980 2800 0 0 {name=l371 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 2800 0 0 {name=R94 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 2770 0 1 {name=l372 lab=u60}
C {lab_pin.sym} 1100 2830 0 1 {name=l373 lab=u61}
C {lab_pin.sym} 1080 2800 0 0 {name=l374 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 2800 0 0 {name=R95 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2770 0 1 {name=l375 lab=u61}
C {lab_pin.sym} 1200 2830 0 1 {name=l376 lab=u62}
C {lab_pin.sym} 1180 2800 0 0 {name=l377 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 2800 0 0 {name=R96 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 2770 0 1 {name=l378 lab=u62}
C {lab_pin.sym} 1300 2830 0 1 {name=l379 lab=u63}
C {lab_pin.sym} 1280 2800 0 0 {name=l380 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 2800 0 0 {name=R97 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 2770 0 1 {name=l381 lab=u63}
C {lab_pin.sym} 1400 2830 0 1 {name=l382 lab=u64}
C {lab_pin.sym} 1380 2800 0 0 {name=l383 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 2800 0 0 {name=R98 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 2770 0 1 {name=l384 lab=u64}
C {lab_pin.sym} 1500 2830 0 1 {name=l385 lab=u65}
C {lab_pin.sym} 1480 2800 0 0 {name=l386 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3000 0 0 {name=R99 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 1 {name=l387 lab=u65}
C {lab_pin.sym} 0 3030 0 1 {name=l388 lab=u66}
C {lab_pin.sym} -20 3000 0 0 {name=l389 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 3000 0 0 {name=R100 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 2970 0 1 {name=l390 lab=u66}
C {lab_pin.sym} 100 3030 0 1 {name=l391 lab=u67}
C {lab_pin.sym} 80 3000 0 0 {name=l392 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 3000 0 0 {name=R101 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 2970 0 1 {name=l393 lab=u67}
C {lab_pin.sym} 200 3030 0 1 {name=l394 lab=u68}
C {lab_pin.sym} 180 3000 0 0 {name=l395 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 3000 0 0 {name=R102 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2970 0 1 {name=l396 lab=u68}
C {lab_pin.sym} 300 3030 0 1 {name=l397 lab=u69}
C {lab_pin.sym} 280 3000 0 0 {name=l398 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 3000 0 0 {name=R103 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 1 {name=l399 lab=u69}
C {lab_pin.sym} 400 3030 0 1 {name=l400 lab=u70}
C {lab_pin.sym} 380 3000 0 0 {name=l401 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 3000 0 0 {name=R104 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 2970 0 1 {name=l402 lab=u70}
C {lab_pin.sym} 500 3030 0 1 {name=l403 lab=u71}
C {lab_pin.sym} 480 3000 0 0 {name=l404 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 3000 0 0 {name=R105 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2970 0 1 {name=l405 lab=u71}
C {lab_pin.sym} 600 3030 0 1 {name=l406 lab=u72}
C {lab_pin.sym} 580 3000 0 0 {name=l407 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 3000 0 0 {name=R106 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 2970 0 1 {name=l408 lab=u72}
C {lab_pin.sym} 700 3030 0 1 {name=l409 lab=u73}
C {lab_pin.sym} 680 3000 0 0 {name=l410 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 3000 0 0 {name=R107 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2970 0 1 {name=l411 lab=u73}
C {lab_pin.sym} 800 3030 0 1 {name=l412 lab=u74}
C {lab_pin.sym} 780 3000 0 0 {name=l413 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 3000 0 0 {name=R108 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 2970 0 1 {name=l414 lab=u74}
C {lab_pin.sym} 900 3030 0 1 {name=l415 lab=u75}
C {lab_pin.sym} 880 3000 0 0 {name=l416 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 3000 0 0 {name=R109 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 2970 0 1 {name=l417 lab=u75}
C {lab_pin.sym} 1000 3030 0 1 {name=l418 lab=u76}
C {lab_pin.sym} 980 3000 0 0 {name=l419 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 3000 0 0 {name=R110 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 2970 0 1 {name=l420 lab=u76}
C {lab_pin.sym} 1100 3030 0 1 {name=l421 lab=u77}
C {lab_pin.sym} 1080 3000 0 0 {name=l422 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 3000 0 0 {name=R111 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 1 {name=l423 lab=u77}
C {lab_pin.sym} 1200 3030 0 1 {name=l424 lab=vdiv}
C {lab_pin.sym} 1180 3000 0 0 {name=l425 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3400 0 0 {name=R112 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3370 0 1 {name=l426 lab=vdiv}
C {lab_pin.sym} 0 3430 0 1 {name=l427 lab=l1}
C {lab_pin.sym} -20 3400 0 0 {name=l428 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 3400 0 0 {name=R113 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 3370 0 1 {name=l429 lab=l1}
C {lab_pin.sym} 100 3430 0 1 {name=l430 lab=l2}
C {lab_pin.sym} 80 3400 0 0 {name=l431 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 3400 0 0 {name=R114 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3370 0 1 {name=l432 lab=l2}
C {lab_pin.sym} 200 3430 0 1 {name=l433 lab=l3}
C {lab_pin.sym} 180 3400 0 0 {name=l434 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 3400 0 0 {name=R115 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3370 0 1 {name=l435 lab=l3}
C {lab_pin.sym} 300 3430 0 1 {name=l436 lab=l4}
C {lab_pin.sym} 280 3400 0 0 {name=l437 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 3400 0 0 {name=R116 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3370 0 1 {name=l438 lab=l4}
C {lab_pin.sym} 400 3430 0 1 {name=l439 lab=l5}
C {lab_pin.sym} 380 3400 0 0 {name=l440 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 3400 0 0 {name=R117 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 3370 0 1 {name=l441 lab=l5}
C {lab_pin.sym} 500 3430 0 1 {name=l442 lab=l6}
C {lab_pin.sym} 480 3400 0 0 {name=l443 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 3400 0 0 {name=R118 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3370 0 1 {name=l444 lab=l6}
C {lab_pin.sym} 600 3430 0 1 {name=l445 lab=l7}
C {lab_pin.sym} 580 3400 0 0 {name=l446 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 3400 0 0 {name=R119 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 3370 0 1 {name=l447 lab=l7}
C {lab_pin.sym} 700 3430 0 1 {name=l448 lab=l8}
C {lab_pin.sym} 680 3400 0 0 {name=l449 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 3400 0 0 {name=R120 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 3370 0 1 {name=l450 lab=l8}
C {lab_pin.sym} 800 3430 0 1 {name=l451 lab=l9}
C {lab_pin.sym} 780 3400 0 0 {name=l452 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 3400 0 0 {name=R121 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3370 0 1 {name=l453 lab=l9}
C {lab_pin.sym} 900 3430 0 1 {name=l454 lab=l10}
C {lab_pin.sym} 880 3400 0 0 {name=l455 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 3400 0 0 {name=R122 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3370 0 1 {name=l456 lab=l10}
C {lab_pin.sym} 1000 3430 0 1 {name=l457 lab=l11}
C {lab_pin.sym} 980 3400 0 0 {name=l458 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 3400 0 0 {name=R123 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 3370 0 1 {name=l459 lab=l11}
C {lab_pin.sym} 1100 3430 0 1 {name=l460 lab=l12}
C {lab_pin.sym} 1080 3400 0 0 {name=l461 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 3400 0 0 {name=R124 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3370 0 1 {name=l462 lab=l12}
C {lab_pin.sym} 1200 3430 0 1 {name=l463 lab=l13}
C {lab_pin.sym} 1180 3400 0 0 {name=l464 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 3400 0 0 {name=R125 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 3370 0 1 {name=l465 lab=l13}
C {lab_pin.sym} 1300 3430 0 1 {name=l466 lab=l14}
C {lab_pin.sym} 1280 3400 0 0 {name=l467 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 3400 0 0 {name=R126 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 3370 0 1 {name=l468 lab=l14}
C {lab_pin.sym} 1400 3430 0 1 {name=l469 lab=l15}
C {lab_pin.sym} 1380 3400 0 0 {name=l470 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 3400 0 0 {name=R127 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3370 0 1 {name=l471 lab=l15}
C {lab_pin.sym} 1500 3430 0 1 {name=l472 lab=l16}
C {lab_pin.sym} 1480 3400 0 0 {name=l473 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3600 0 0 {name=R128 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3570 0 1 {name=l474 lab=l16}
C {lab_pin.sym} 0 3630 0 1 {name=l475 lab=l17}
C {lab_pin.sym} -20 3600 0 0 {name=l476 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 3600 0 0 {name=R129 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 3570 0 1 {name=l477 lab=l17}
C {lab_pin.sym} 100 3630 0 1 {name=l478 lab=l18}
C {lab_pin.sym} 80 3600 0 0 {name=l479 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 3600 0 0 {name=R130 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3570 0 1 {name=l480 lab=l18}
C {lab_pin.sym} 200 3630 0 1 {name=l481 lab=l19}
C {lab_pin.sym} 180 3600 0 0 {name=l482 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 300 3600 0 0 {name=R131 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 3570 0 1 {name=l483 lab=l19}
C {lab_pin.sym} 300 3630 0 1 {name=l484 lab=l20}
C {lab_pin.sym} 280 3600 0 0 {name=l485 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 400 3600 0 0 {name=R132 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3570 0 1 {name=l486 lab=l20}
C {lab_pin.sym} 400 3630 0 1 {name=l487 lab=l21}
C {lab_pin.sym} 380 3600 0 0 {name=l488 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 500 3600 0 0 {name=R133 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 3570 0 1 {name=l489 lab=l21}
C {lab_pin.sym} 500 3630 0 1 {name=l490 lab=l22}
C {lab_pin.sym} 480 3600 0 0 {name=l491 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 600 3600 0 0 {name=R134 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 3570 0 1 {name=l492 lab=l22}
C {lab_pin.sym} 600 3630 0 1 {name=l493 lab=l23}
C {lab_pin.sym} 580 3600 0 0 {name=l494 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 700 3600 0 0 {name=R135 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 3570 0 1 {name=l495 lab=l23}
C {lab_pin.sym} 700 3630 0 1 {name=l496 lab=l24}
C {lab_pin.sym} 680 3600 0 0 {name=l497 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 3600 0 0 {name=R136 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 3570 0 1 {name=l498 lab=l24}
C {lab_pin.sym} 800 3630 0 1 {name=l499 lab=l25}
C {lab_pin.sym} 780 3600 0 0 {name=l500 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 900 3600 0 0 {name=R137 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 3570 0 1 {name=l501 lab=l25}
C {lab_pin.sym} 900 3630 0 1 {name=l502 lab=l26}
C {lab_pin.sym} 880 3600 0 0 {name=l503 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1000 3600 0 0 {name=R138 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1000 3570 0 1 {name=l504 lab=l26}
C {lab_pin.sym} 1000 3630 0 1 {name=l505 lab=l27}
C {lab_pin.sym} 980 3600 0 0 {name=l506 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1100 3600 0 0 {name=R139 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 3570 0 1 {name=l507 lab=l27}
C {lab_pin.sym} 1100 3630 0 1 {name=l508 lab=l28}
C {lab_pin.sym} 1080 3600 0 0 {name=l509 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1200 3600 0 0 {name=R140 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3570 0 1 {name=l510 lab=l28}
C {lab_pin.sym} 1200 3630 0 1 {name=l511 lab=l29}
C {lab_pin.sym} 1180 3600 0 0 {name=l512 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1300 3600 0 0 {name=R141 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1300 3570 0 1 {name=l513 lab=l29}
C {lab_pin.sym} 1300 3630 0 1 {name=l514 lab=l30}
C {lab_pin.sym} 1280 3600 0 0 {name=l515 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 3600 0 0 {name=R142 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 3570 0 1 {name=l516 lab=l30}
C {lab_pin.sym} 1400 3630 0 1 {name=l517 lab=l31}
C {lab_pin.sym} 1380 3600 0 0 {name=l518 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1500 3600 0 0 {name=R143 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 3570 0 1 {name=l519 lab=l31}
C {lab_pin.sym} 1500 3630 0 1 {name=l520 lab=l32}
C {lab_pin.sym} 1480 3600 0 0 {name=l521 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 3800 0 0 {name=R144 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3770 0 1 {name=l522 lab=l32}
C {lab_pin.sym} 0 3830 0 1 {name=l523 lab=l33}
C {lab_pin.sym} -20 3800 0 0 {name=l524 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 3800 0 0 {name=R145 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 3770 0 1 {name=l525 lab=l33}
C {lab_pin.sym} 100 3830 0 1 {name=l526 lab=l34}
C {lab_pin.sym} 80 3800 0 0 {name=l527 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 0 4000 0 0 {name=R146 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3970 0 1 {name=l528 lab=l34}
C {lab_pin.sym} 0 4030 0 1 {name=l529 lab=VSS}
C {lab_pin.sym} -20 4000 0 0 {name=l530 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 100 4000 0 0 {name=R147 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 3970 0 1 {name=l531 lab=l34}
C {lab_pin.sym} 100 4030 0 1 {name=l532 lab=VSS}
C {lab_pin.sym} 80 4000 0 0 {name=l533 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 200 4000 0 0 {name=R148 W=1.41 L=16 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 3970 0 1 {name=l534 lab=l34}
C {lab_pin.sym} 200 4030 0 1 {name=l535 lab=VSS}
C {lab_pin.sym} 180 4000 0 0 {name=l536 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -400 3000 0 0 {name=C1 W=13.25 L=13.25 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -400 2970 0 1 {name=l537 lab=vdiv}
C {lab_pin.sym} -400 3030 0 1 {name=l538 lab=VDD}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 3000 0 0 {name=C2 W=22 L=22 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} -200 2970 0 1 {name=l539 lab=vdiv}
C {lab_pin.sym} -200 3030 0 1 {name=l540 lab=VSS}
T {compensation: the MIM from VDD over the MIM to VSS is 0.366, the lower leg over
the upper at code 00000 (0.367), so the tap follows a supply step at once.
About 1 pF, they outweigh the string's own capacitance to the substrate, which alone
gives a 0.25 us lag at the tap, and the input pair's, which couples vdiv to VDD
through its n-well and tail and alone moves vdiv 2.4 times its change in a 10 ns step.
The trim moves the upper leg by -17 to +16 %, so the match is exact at code 00000 only} -700 2760 0 0 0.2 0.2 {}
T {upper leg from t5: two thirds of a unit (one unit beside two), then 77 units} 0 1860 0 0 0.2 0.2 {}
T {lower leg from vdiv: 34 units, then a third of a unit (three in parallel)
34 1/3 of 128 units at code 00000, a ratio of 0.2682:
the untrimmed threshold is near 1.55 V for vref = 0.416 V} 0 3260 0 0 0.2 0.2 {}
