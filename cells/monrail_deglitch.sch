v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=cs_out}
C {opin.sym} -400 -280 0 0 {name=p2 lab=filt}
C {ipin.sym} -400 -260 0 0 {name=p3 lab=ready_n}
C {iopin.sym} -400 -240 0 0 {name=p4 lab=VDD}
C {iopin.sym} -400 -220 0 0 {name=p5 lab=VSS}
T {filter} 0 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 0 0 {name=RF W=0.35 L=88 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=cs_out}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=filt}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
T {503 kOhm: 2.8 uA at 1.40 V, well inside the sink of the common-source stage} 20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=CF W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l4 lab=filt}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=VSS}
T {0.49 pF, tau 250 ns with RF} 20 -60 0 0 0.2 0.2 {}
T {clamp} 400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MC W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l6 lab=filt}
C {lab_pin.sym} 380 -60 0 0 {name=l7 lab=ready_n}
C {lab_pin.sym} 420 -30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l9 lab=VSS}
T {switch, low-VT: holds filt at VSS while ready_n is high, and still turns on with ready_n at 0.7 V, ss -40 C; leaks under 1 nA with ready_n at 60 mV} 440 -20 0 0 0.2 0.2 {}
