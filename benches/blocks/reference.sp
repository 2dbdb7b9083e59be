monrail reference block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_reference.spice

.param vdd=1.8

* supply: up to 1.8 V, step to 1.40 V in 10 ns and held, down to 1.30 V and held,
* slow ramp to 1.98 V and held, then the operating level
vsupply vsource 0 pwl(0 0 20u 1.8 40u 1.8 40.01u 1.4 70u 1.4 80u 1.3 250u 1.3 350u 1.98 550u 1.98 570u {vdd} 770u {vdd})
rsupply vsource vdd 10
vmeasure vdd vdd_ref 0

xdut vdd_ref 0 vref pbias ready_n monrail_reference

* ready_n: pull-up and clamp of the deglitch cell, wire
xpullup1 vdd pu1 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup2 pu1 pu2 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup3 pu2 pu3 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup4 pu3 pu4 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup5 pu4 pu5 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup6 pu5 pu6 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup7 pu6 pu7 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup8 pu7 pu8 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup9 pu8 pu9 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup10 pu9 pu10 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup11 pu10 pu11 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xpullup12 pu11 ready_n 0 sky130_fd_pr__res_xhigh_po W=0.35 L=75 mult=1 m=1
xclamp filt ready_n 0 0 sky130_fd_pr__nfet_01v8_lvt W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
rfilter vdd filt 2meg
cready ready_n 0 5f

* pbias: comparator tail pair and common-source load, each a unit copy into its next stage
xtail1 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtail2 tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload cs_out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
rload cs_out 0 4meg
cpbias pbias 0 6f

* vref: the comparator's input pair on its tail, two W 8, L 8 devices a side into
* diode loads; vref side, wire, coupling to the supply
xgateb1 outb vref tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xgateb2 outb vref tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xloadb outb outb 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.25 L=5 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
cvref vref 0 4f
ccouple vref vdd 1f

* vdiv side of the pair, on a compensated divider of ratio 0.267: vdiv lies above vref
* at 1.8 V and below it after the step, as in the monitor
xgatea1 outa vdiv tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xgatea2 outa vdiv tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xloada outa outa 0 0 sky130_fd_pr__nfet_01v8_lvt W=1.25 L=5 nf=1 ad=0.36 as=0.36 pd=3.08 ps=3.08
rdivtop vdd vdiv 4.4meg
rdivbot vdiv 0 1.6meg
cdivtop vdd vdiv 1p
cdivbot vdiv 0 2.75p

* known-answer signals: a line of 10 mV/V between the plateaus, and a dip at the
* step that is back within 5 mV of its end value 0.11 us after the step starts
vcheck check 0 pwl(0 0.09 245u 0.1 545u 0.1068 770u 0.1)
vrecover recover 0 pwl(0 0.2 40u 0.2 40.01u 0.1 40.11u 0.195 40.12u 0.2 70u 0.2)

.control
set num_threads=1
save vdd vref ready_n vmeasure#branch check recover xdut.rs
let failed = 0

* the step, on steps of at most 5 ns; every saved circuit node within the
* rails, checked by post.py rails
* uic: every node starts at 0 V with the supply, so no operating point (and no
* false one) is solved
tran 1n 70u 0 5n uic
set wr_singlescale
set wr_vecnames
wrdata rails_step.dat v(vdd) v(vref) v(ready_n) v(xdut.rs)

meas tran check_settled avg v(recover) from=68u to=69.9u
let check_error = abs(v(recover) - check_settled)
let check_recovery = 0
meas tran check_recovery when check_error=5m cross=last from=40u
if abs(check_recovery - 40.11u) gt 2n
  echo "error: recovery measurement self-check failed"
  quit 1
end

* before the step and at the end of the 1.40 V hold the loop must run and ready_n must be low
meas tran supply_before find v(vdd) at=39.9u
meas tran supply_after find v(vdd) at=69.9u
meas tran rs_before find v(xdut.rs) at=39.9u
meas tran rs_after find v(xdut.rs) at=69.9u
meas tran ready_before find v(ready_n) at=39.9u
meas tran ready_after find v(ready_n) at=69.9u
meas tran vref_before find v(vref) at=39.9u
meas tran vref_drift find v(vref) at=37.9u
meas tran vref_step avg v(vref) from=68u to=69.9u
let step_ok = (rs_before/294k gt 100n) and (rs_after/294k gt 100n) and (ready_before lt 0.2*supply_before) and (ready_after lt 0.2*supply_after)
if (abs(supply_before - 1.8) gt 5m) or (abs(supply_after - 1.4) gt 5m)
  echo "error: supply before or after the step not reached"
  let failed = 1
end
if step_ok and (abs(vref_before - vref_drift) lt 1m) and (abs(vref_step - vref_before) lt 10m)
  let vref_error = abs(v(vref) - vref_step)
  meas tran vref_error_max max vref_error from=40u to=69.9u
  if vref_error_max gt 5m
    let vref_back = 0
    meas tran vref_back when vref_error=5m cross=last from=40u
    if vref_back le 40u
      echo "error: no return of vref within 5 mV found"
      quit 1
    end
    let vref_recovery_us = (vref_back - 40u)*1e6
  else
    let vref_recovery_us = 0
  end
  print vref_recovery_us
else
  echo "error: vref not settled around the step, loop off or ready_n not low"
  let failed = 1
end

* the supply line, plateaus and operating level; at steps of 1 us the pull-up of
* ready_n fell into a false state near -0.9 V at ss -40 C, so steps stay at 200 ns
tran 100n 770u 0 200n uic
wrdata rails_line.dat v(vdd) v(vref) v(ready_n) v(xdut.rs)

meas tran check_low find v(check) at=245u
meas tran check_high find v(check) at=545u
let check_slope = (check_high - check_low)/0.68*1e3
if abs(check_slope - 10) gt 0.01
  echo "error: line measurement self-check failed"
  quit 1
end

meas tran supply_low find v(vdd) at=245u
meas tran supply_high find v(vdd) at=545u
meas tran supply_end find v(vdd) at=765u
meas tran rs_low find v(xdut.rs) at=245u
meas tran rs_high find v(xdut.rs) at=545u
meas tran rs_end find v(xdut.rs) at=765u
meas tran ready_low find v(ready_n) at=245u
meas tran ready_end find v(ready_n) at=765u
let loop_ok = (rs_low/294k gt 100n) and (rs_high/294k gt 100n) and (rs_end/294k gt 100n) and (rs_end/294k lt 400n)
let ready_ok = (ready_low lt 0.2*supply_low) and (ready_end lt 0.2*supply_end)
if (abs(supply_low - 1.3) gt 5m) or (abs(supply_high - 1.98) gt 5m)
  echo "error: supply plateaus not reached"
  let failed = 1
end
if loop_ok and ready_ok
  meas tran vref_low find v(vref) at=245u
  meas tran vref_high find v(vref) at=545u
  meas tran vref_v find v(vref) at=765u
  let line_mv_per_v = (vref_high - vref_low)/0.68*1e3
  meas tran i_end avg vmeasure#branch from=730u to=765u
  let i_ref_ua = i_end*1e6
  print vref_v line_mv_per_v i_ref_ua
else
  echo "error: loop current outside 100 to 400 nA or ready_n not low"
  let failed = 1
end

if failed
  quit 1
end
.endc
.end
