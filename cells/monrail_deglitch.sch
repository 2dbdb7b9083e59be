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
C {sky130_fd_pr/res_xhigh_po.sym} 0 -200 0 0 {name=RF W=0.35 L=70 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -230 0 1 {name=l1 lab=cs_out}
C {lab_pin.sym} 0 -170 0 1 {name=l2 lab=filt}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=VSS}
T {about 0.52 MOhm in the tt model at 27 C (not 2 kOhm a square): 2.7 uA at 1.40 V, well inside the sink of the common-source stage} 20 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 -60 0 0 {name=CF W=15.5 L=15.5 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 -90 0 1 {name=l4 lab=filt}
C {lab_pin.sym} 0 -30 0 1 {name=l5 lab=VSS}
T {0.49 pF, with the Schmitt inputs 0.52 pF: tau 0.27 us at tt with RF} 20 -60 0 0 0.2 0.2 {}
T {clamp} 400 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -60 0 0 {name=MC W=1 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -90 0 1 {name=l6 lab=filt}
C {lab_pin.sym} 380 -60 0 0 {name=l7 lab=ready_n}
C {lab_pin.sym} 420 -30 0 1 {name=l8 lab=VSS}
C {lab_pin.sym} 420 -60 0 1 {name=l9 lab=VSS}
T {switch, low-VT: holds filt at VSS while ready_n is high, and still turns on with ready_n at 0.7 V, ss -40 C; leaks under 1 nA with ready_n at 60 mV} 440 -20 0 0 0.2 0.2 {}
T {ready pull-up} 800 -340 0 0 0.3 0.3 {}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -200 0 0 {name=RPU1 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -230 0 1 {name=l10 lab=VDD}
C {lab_pin.sym} 800 -170 0 1 {name=l11 lab=pu1}
C {lab_pin.sym} 780 -200 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 920 -200 0 0 {name=RPU2 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -230 0 1 {name=l13 lab=pu1}
C {lab_pin.sym} 920 -170 0 1 {name=l14 lab=pu2}
C {lab_pin.sym} 900 -200 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 -200 0 0 {name=RPU3 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -230 0 1 {name=l16 lab=pu2}
C {lab_pin.sym} 1040 -170 0 1 {name=l17 lab=pu3}
C {lab_pin.sym} 1020 -200 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 -200 0 0 {name=RPU4 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -230 0 1 {name=l19 lab=pu3}
C {lab_pin.sym} 1160 -170 0 1 {name=l20 lab=pu4}
C {lab_pin.sym} 1140 -200 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 -200 0 0 {name=RPU5 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -230 0 1 {name=l22 lab=pu4}
C {lab_pin.sym} 1280 -170 0 1 {name=l23 lab=pu5}
C {lab_pin.sym} 1260 -200 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -200 0 0 {name=RPU6 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -230 0 1 {name=l25 lab=pu5}
C {lab_pin.sym} 1400 -170 0 1 {name=l26 lab=pu6}
C {lab_pin.sym} 1380 -200 0 0 {name=l27 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 800 -40 0 0 {name=RPU7 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -70 0 1 {name=l28 lab=pu6}
C {lab_pin.sym} 800 -10 0 1 {name=l29 lab=pu7}
C {lab_pin.sym} 780 -40 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 920 -40 0 0 {name=RPU8 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 920 -70 0 1 {name=l31 lab=pu7}
C {lab_pin.sym} 920 -10 0 1 {name=l32 lab=pu8}
C {lab_pin.sym} 900 -40 0 0 {name=l33 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1040 -40 0 0 {name=RPU9 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1040 -70 0 1 {name=l34 lab=pu8}
C {lab_pin.sym} 1040 -10 0 1 {name=l35 lab=pu9}
C {lab_pin.sym} 1020 -40 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1160 -40 0 0 {name=RPU10 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1160 -70 0 1 {name=l37 lab=pu9}
C {lab_pin.sym} 1160 -10 0 1 {name=l38 lab=pu10}
C {lab_pin.sym} 1140 -40 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1280 -40 0 0 {name=RPU11 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1280 -70 0 1 {name=l40 lab=pu10}
C {lab_pin.sym} 1280 -10 0 1 {name=l41 lab=pu11}
C {lab_pin.sym} 1260 -40 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/res_xhigh_po.sym} 1400 -40 0 0 {name=RPU12 W=0.35 L=75 model=res_xhigh_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -70 0 1 {name=l43 lab=pu11}
C {lab_pin.sym} 1400 -10 0 1 {name=l44 lab=ready_n}
C {lab_pin.sym} 1380 -40 0 0 {name=l45 lab=VSS}
T {6.6 MOhm in twelve segments, always on: 0.27 uA at 1.8 V, tt. A resistor, because its current follows VDD / R
(about 8x from ss at 0.7 V to ff at 1.98 V) where a rail-biased PMOS spans 700x; the ready mirror
of the reference overcomes it only while the replica of the comparator tail runs. Twelve segments of
L 75, not six of L 150: with six, ready_n ran away to a false state of hundreds of kV at ff 85 C} 800 50 0 0 0.2 0.2 {}
