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
T {pbias unit copies, IC 0.43, 200 nA each at tt; L 1 because a low-VT copy at L 0.35 conducts with its gate at VDD at ff 85 C} 620 -880 0 0 0.2 0.2 {}
T {copy ratio at ff_hot 1.28: 256 nA at VSD 1.24 V against the 200 nA diode (schematic, block op at vdiv = vref)} 620 -850 0 0 0.2 0.2 {}
T {at 1.40 V ss -40 C the tail sits at 0.96 V (vref + 0.82 V), leaving 0.44 V across a unit that carries 187 nA} 620 -820 0 0 0.2 0.2 {}
T {input pair, ABBA} -20 -660 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -550 0 0 {name=MPA1 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -580 0 1 {name=l13 lab=tail}
C {lab_pin.sym} -20 -550 0 0 {name=l14 lab=vdiv}
C {lab_pin.sym} 20 -520 0 1 {name=l15 lab=outa}
C {lab_pin.sym} 20 -550 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -550 0 0 {name=MPB1 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -580 0 1 {name=l17 lab=tail}
C {lab_pin.sym} 380 -550 0 0 {name=l18 lab=vref}
C {lab_pin.sym} 420 -520 0 1 {name=l19 lab=outb}
C {lab_pin.sym} 420 -550 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -550 0 0 {name=MPA2 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -580 0 1 {name=l21 lab=tail}
C {lab_pin.sym} 180 -550 0 0 {name=l22 lab=vdiv}
C {lab_pin.sym} 220 -520 0 1 {name=l23 lab=outa}
C {lab_pin.sym} 220 -550 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -550 0 0 {name=MPB2 W=8 L=8 nf=2 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -580 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 580 -550 0 0 {name=l26 lab=vref}
C {lab_pin.sym} 620 -520 0 1 {name=l27 lab=outb}
C {lab_pin.sym} 620 -550 0 1 {name=l28 lab=VDD}
T {IC 1.1, 162 nA each at the trip; moderate inversion lifts the tail by about 60 mV over a weak-inversion pair, headroom the loads need at 85 C} 820 -590 0 0 0.2 0.2 {}
T {L 8: the drains differ by about 0.45 V at each trip, and a shorter pair conducts more on the low side, which cancels the hysteresis at ff 85 C} 820 -560 0 0 0.2 0.2 {}
T {loads, cross-quad} -20 -360 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -250 0 0 {name=MDA W=1.25 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -280 0 1 {name=l29 lab=outa}
C {lab_pin.sym} -20 -250 0 0 {name=l30 lab=outa}
C {lab_pin.sym} 20 -220 0 1 {name=l31 lab=VSS}
C {lab_pin.sym} 20 -250 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 -250 0 0 {name=MXA W=1.335 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -280 0 1 {name=l33 lab=outa}
C {lab_pin.sym} 180 -250 0 0 {name=l34 lab=outb}
C {lab_pin.sym} 220 -220 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 220 -250 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 -250 0 0 {name=MXB W=1.335 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -280 0 1 {name=l37 lab=outb}
C {lab_pin.sym} 380 -250 0 0 {name=l38 lab=outa}
C {lab_pin.sym} 420 -220 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 420 -250 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 -250 0 0 {name=MDB W=1.25 L=5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 -280 0 1 {name=l41 lab=outb}
C {lab_pin.sym} 580 -250 0 0 {name=l42 lab=outb}
C {lab_pin.sym} 620 -220 0 1 {name=l43 lab=VSS}
C {lab_pin.sym} 620 -250 0 1 {name=l44 lab=VSS}
T {IC 0.7, diode 86 nA and cross 92 nA at the trip; beta = 1.335 / 1.25 = 1.068} 820 -290 0 0 0.2 0.2 {}
T {budget: sigma(dI/I) 3.4 to 4.0 % between cross and diode at 85 and -40 C (80 devices at the trip VGS, tt), beta - 1 = 6.8 %, ratio 0.52 to 0.61 at 12 um2 a load and about 1.4 times that at the 6 um2 drawn} 820 -260 0 0 0.2 0.2 {}
T {area is held down by the assertion time: a 13 mV overdrive leaves about 0.1 uA to slew outa, and every um2 of load gate adds about 45 ns (block runs, schematic); 6 um2 a load at W/L 0.25 brought the step at ss_cold from 1.80 to 1.38 us (whole monitor, schematic)} 820 -230 0 0 0.2 0.2 {}
T {sinks} -20 -60 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MSA W=3 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 20 0 1 {name=l45 lab=outa}
C {lab_pin.sym} -20 50 0 0 {name=l46 lab=nbias}
C {lab_pin.sym} 20 80 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 20 50 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 50 0 0 {name=MSB W=3 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 20 0 1 {name=l49 lab=outb}
C {lab_pin.sym} 180 50 0 0 {name=l50 lab=nbias}
C {lab_pin.sym} 220 80 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 220 50 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 50 0 0 {name=MNB W=2 L=10 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 20 0 1 {name=l53 lab=nbias}
C {lab_pin.sym} 380 50 0 0 {name=l54 lab=nbias}
C {lab_pin.sym} 420 80 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 420 50 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 50 0 0 {name=MBA W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 620 20 0 1 {name=l57 lab=VDD}
C {lab_pin.sym} 580 50 0 0 {name=l58 lab=pbias}
C {lab_pin.sym} 620 80 0 1 {name=l59 lab=nmid}
C {lab_pin.sym} 620 50 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 50 0 0 {name=MBB W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 20 0 1 {name=l61 lab=nmid}
C {lab_pin.sym} 780 50 0 0 {name=l62 lab=pbias}
C {lab_pin.sym} 820 80 0 1 {name=l63 lab=nbias}
C {lab_pin.sym} 820 50 0 1 {name=l64 lab=VDD}
T {MBA and MBB: half a pbias unit, two in series, 93 nA into MNB (IC 1.0)} 1020 20 0 0 0.2 0.2 {}
T {MSA and MSB: IC 1.0, 145 nA each, about half of a side at the trip; the cross-coupled loads carry only the rest,} 1020 50 0 0 0.2 0.2 {}
T {so a given load mismatch moves the hysteresis half as much, and outa and outb sit at VSS when off} 1020 80 0 0 0.2 0.2 {}
T {common-source stage} 1180 -960 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -850 0 0 {name=ML1 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -880 0 1 {name=l65 lab=VDD}
C {lab_pin.sym} 1180 -850 0 0 {name=l66 lab=pbias}
C {lab_pin.sym} 1220 -820 0 1 {name=l67 lab=cs_out}
C {lab_pin.sym} 1220 -850 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -850 0 0 {name=ML2 W=2 L=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -880 0 1 {name=l69 lab=VDD}
C {lab_pin.sym} 1380 -850 0 0 {name=l70 lab=pbias}
C {lab_pin.sym} 1420 -820 0 1 {name=l71 lab=cs_out}
C {lab_pin.sym} 1420 -850 0 1 {name=l72 lab=VDD}
T {pbias unit copies, 400 nA pull-up} 1620 -880 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -550 0 0 {name=MCS W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 -580 0 1 {name=l73 lab=cs_out}
C {lab_pin.sym} 1180 -550 0 0 {name=l74 lab=outa}
C {lab_pin.sym} 1220 -520 0 1 {name=l75 lab=VSS}
C {lab_pin.sym} 1220 -550 0 1 {name=l76 lab=VSS}
T {IC 0.2 at 3 uA with outa high, so it sinks more than VDD / R at 1.40 V; L 0.5 keeps its gate load on outa small} 1240 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1400 -550 0 0 {name=MCD W=8 L=0.5 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1420 -580 0 1 {name=l77 lab=VSS}
C {lab_pin.sym} 1380 -550 0 0 {name=l78 lab=outb}
C {lab_pin.sym} 1420 -520 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 1420 -550 0 1 {name=l80 lab=VSS}
T {dummy, the same gate load on outb} 1440 -510 0 0 0.2 0.2 {}
