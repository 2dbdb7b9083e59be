monrail reference block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_reference.spice

.param vdd=1.8

* supply: up to 1.30 V and held, slow ramp to 1.98 V and held, then the operating level
vsupply vsource 0 pwl(0 0 100u 1.3 300u 1.3 400u 1.98 600u 1.98 620u {vdd} 820u {vdd})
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
rtail tail 0 2meg
rload cs_out 0 4meg
cpbias pbias 0 6f

* vref: gates of the comparator's vref side (two W 8, L 8, on the tail node), wire, coupling to the supply
xgate1 tail vref tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xgate2 tail vref tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
cvref vref 0 4f
ccouple vref vdd 1f

* known-answer signal for the line measurement: 0.10 V at 295 us, 0.1068 V at 595 us, so 10 mV/V
vcheck check 0 pwl(0 0.09 295u 0.1 595u 0.1068 820u 0.1)

.control
set num_threads=1
save vdd vref ready_n pbias vmeasure#branch check xdut.rs
tran 100n 820u 0 1u

let failed = 0

* measurement self-check
meas tran check_low find v(check) at=295u
meas tran check_high find v(check) at=595u
let check_slope = (check_high - check_low)/0.68*1e3
if abs(check_slope - 10) gt 0.01
  echo "error: line measurement self-check failed"
  quit 1
end

* both plateaus and the end must see a running loop and a ready detector that reads ready
meas tran supply_low find v(vdd) at=295u
meas tran supply_high find v(vdd) at=595u
meas tran supply_end find v(vdd) at=815u
meas tran rs_low find v(xdut.rs) at=295u
meas tran rs_high find v(xdut.rs) at=595u
meas tran rs_end find v(xdut.rs) at=815u
meas tran ready_low find v(ready_n) at=295u
meas tran ready_end find v(ready_n) at=815u
let loop_ok = (rs_low/294k gt 100n) and (rs_high/294k gt 100n) and (rs_end/294k gt 100n) and (rs_end/294k lt 400n)
let ready_ok = (ready_low lt 0.2*supply_low) and (ready_end lt 0.2*supply_end)
if (abs(supply_low - 1.3) gt 5m) or (abs(supply_high - 1.98) gt 5m)
  echo "error: supply plateaus not reached"
  let failed = 1
end
if loop_ok and ready_ok
  meas tran vref_low find v(vref) at=295u
  meas tran vref_high find v(vref) at=595u
  meas tran vref_v find v(vref) at=815u
  let line_mv_per_v = (vref_high - vref_low)/0.68*1e3
  meas tran i_end avg vmeasure#branch from=780u to=815u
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
