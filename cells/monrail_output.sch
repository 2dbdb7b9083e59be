v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=filt}
C {opin.sym} -400 -310 0 0 {name=p4 lab=RST_N}
T {schmitt trigger} -20 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -300 0 0 {name=M1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -330 0 1 {name=l1 lab=VDD}
C {lab_pin.sym} -20 -300 0 0 {name=l2 lab=filt}
C {lab_pin.sym} 20 -270 0 1 {name=l3 lab=pmid}
C {lab_pin.sym} 20 -300 0 1 {name=l4 lab=VDD}
T {lvt, L 1 keeps the leakage near 5 nA at ff 85 C} 60 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -180 0 1 {name=l5 lab=pmid}
C {lab_pin.sym} -20 -150 0 0 {name=l6 lab=filt}
C {lab_pin.sym} 20 -120 0 1 {name=l7 lab=sout}
C {lab_pin.sym} 20 -150 0 1 {name=l8 lab=VDD}
T {lvt, pulls sout high from VDD 0.9 V at ss -40 C} 60 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -220 0 0 {name=M3 W=2.5 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -250 0 1 {name=l9 lab=pmid}
C {lab_pin.sym} 380 -220 0 0 {name=l10 lab=sout}
C {lab_pin.sym} 420 -190 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 -220 0 1 {name=l12 lab=VDD}
T {feedback, sets the falling trip near 0.38 VDD} 460 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M4 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 120 0 1 {name=l13 lab=sout}
C {lab_pin.sym} -20 150 0 0 {name=l14 lab=filt}
C {lab_pin.sym} 20 180 0 1 {name=l15 lab=nmid}
C {lab_pin.sym} 20 150 0 1 {name=l16 lab=VSS}
T {switch, L 0.25 for low leakage} 60 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M5 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l17 lab=nmid}
C {lab_pin.sym} -20 300 0 0 {name=l18 lab=filt}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=VSS}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=VSS}
T {switch, L 0.25 for low leakage} 60 280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 220 0 0 {name=M6 W=0.42 L=0.4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 190 0 1 {name=l21 lab=VDD}
C {lab_pin.sym} 380 220 0 0 {name=l22 lab=sout}
C {lab_pin.sym} 420 250 0 1 {name=l23 lab=nmid}
C {lab_pin.sym} 420 220 0 1 {name=l24 lab=VSS}
T {feedback, weak and long, sets the rising trip near 0.59 VDD} 460 200 0 0 0.2 0.2 {}
T {reset driver} 780 -420 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -150 0 0 {name=M7 W=2 L=0.25 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -180 0 1 {name=l25 lab=VDD}
C {lab_pin.sym} 780 -150 0 0 {name=l26 lab=sout}
C {lab_pin.sym} 820 -120 0 1 {name=l27 lab=RST_N}
C {lab_pin.sym} 820 -150 0 1 {name=l28 lab=VDD}
T {under 2 ns edges into 50 fF at 1.65 V} 860 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 150 0 0 {name=M8 W=1 L=0.25 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 120 0 1 {name=l29 lab=RST_N}
C {lab_pin.sym} 780 150 0 0 {name=l30 lab=sout}
C {lab_pin.sym} 820 180 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 820 150 0 1 {name=l32 lab=VSS}
T {holds RST_N low from VDD 0.9 V} 860 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1100 150 0 0 {name=M9 W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1120 120 0 1 {name=l33 lab=RST_N}
C {lab_pin.sym} 1080 150 0 0 {name=l34 lab=sout}
C {lab_pin.sym} 1120 180 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 1120 150 0 1 {name=l36 lab=VSS}
T {lvt on sout: RST_N under 0.2 of VDD from 0.41 V at tt on a 1 us ramp, 0.51 V with M8 alone.
At ss -40 C sout lags VDD and it gains only 40 to 50 mV on M8, so C1 holds the fast ramps.
L 0.5: at L 0.15 the lvt threshold is about 60 mV higher, a tenth of the current at 0.4 V} 1160 130 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 150 0 0 {name=C1 W=3.7 L=3.7 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1400 120 0 1 {name=l37 lab=RST_N}
C {lab_pin.sym} 1400 180 0 1 {name=l38 lab=VSS}
T {30 fF against about 2 fF from RST_N to VDD (M7's drain, the next stage's PMOS gate).
At ss -40 C nothing conducts enough to hold RST_N down below 0.5 to 0.6 V on a 1 to 10 us
ramp, so this divider keeps it under 0.1 of VDD there} 1460 130 0 0 0.2 0.2 {}
