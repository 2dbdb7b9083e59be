monrail deglitch block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_deglitch.spice

.param vdd=1.8

* supply
vsupply vsource 0 pwl(0 0 10u {vdd} 40u {vdd})
rsupply vsource vdd 10

* cs_out from a copy of the comparator's common-source stage: three pbias units
* against the W 9, L 1 sink, whose gate steps up at 20 us and back at 25 us
ibias pbias 0 200n
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload1 cs_out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload2 cs_out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xload3 cs_out pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsink cs_out outa 0 0 sky130_fd_pr__nfet_01v8_lvt W=9 L=1 nf=1 ad=2.61 as=2.61 pd=18.58 ps=18.58
voutput outa_source 0 pwl(0 0 20u 0 20.01u {vdd} 25u {vdd} 25.01u 0)
routput outa_source outa 100k

* ready_n held low by one ready mirror unit of the reference until 32 us
xready ready_n ready_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=0.5 L=1 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
vready ready_source 0 pwl(0 {vdd} 32u {vdd} 32.01u 0)
rready ready_source ready_gate 100k

xdut cs_out filt ready_n vdd 0 monrail_deglitch

* next stage: the input devices of the output block's Schmitt trigger
xinput1 pmid filt vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput2 sout filt pmid vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xinput4 sout filt nmid 0 sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinput5 nmid filt 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* known answer for the time constant: 100 kOhm and 2 pF, so 200 ns
vcheck check_drive 0 pwl(0 1 20u 1 20.01u 0)
rcheck check_drive check 100k
ccheck check 0 2p

.control
set num_threads=1
save vdd cs_out filt ready_n check_drive check
* uic: every node starts at 0 V with the supply, so no operating point (and no
* false one) is solved
tran 1n 40u 0 5n uic

* every saved circuit node within the rails, checked by post.py rails
set wr_singlescale
set wr_vecnames
wrdata rails.dat v(vdd) v(cs_out) v(filt) v(ready_n)

let failed = 0

* measurement self-check
let t_check_start = -1
let t_check = -1
let check_mid = v(check_drive) - 0.5
meas tran t_check_start when check_mid=0 fall=1 from=19u
meas tran check_high find v(check) at=19.99u
meas tran check_low find v(check) at=24.9u
let check_level = check_low + (check_high - check_low)/exp(1)
let check_margin = v(check) - check_level
meas tran t_check when check_margin=0 fall=1 from=20u
let check_tau = t_check - t_check_start
if (t_check_start lt 0) or (t_check lt 0) or (abs(check_tau - 200n) gt 1n)
  echo "error: time-constant self-check failed"
  quit 1
end

* before the step: filt settled high, ready_n held low
meas tran supply_step find v(vdd) at=19.99u
meas tran filt_high find v(filt) at=19.99u
meas tran ready_before find v(ready_n) at=19.99u
meas tran filt_low find v(filt) at=24.9u
meas tran filt_late find v(filt) at=24.5u
meas tran cs_low find v(cs_out) at=24.9u
let t_start = -1
let t_tau = -1
let cs_margin = v(cs_out) - 0.5*supply_step
meas tran t_start when cs_margin=0 fall=1 from=19.9u
let filt_level = filt_low + (filt_high - filt_low)/exp(1)
let filt_margin = v(filt) - filt_level
meas tran t_tau when filt_margin=0 fall=1 from=20u
let settled = (filt_high gt 0.95*supply_step) and (ready_before lt 0.1*supply_step)
let discharged = (cs_low lt 0.05*supply_step) and (filt_low lt 0.05*supply_step) and (abs(filt_late - filt_low) lt 1m)
if settled and discharged and (t_start gt 20u) and (t_tau gt t_start)
  let tau_us = (t_tau - t_start)*1e6
else
  echo "error: filt not settled high with ready_n low, or not discharged by the step"
  let failed = 1
end

* clamp: filt recharged by cs_out, then ready_n released to its pull-up
meas tran filt_recharged find v(filt) at=31.9u
meas tran supply_end find v(vdd) at=39.9u
meas tran ready_end find v(ready_n) at=39.9u
meas tran filt_clamped find v(filt) at=39.9u
if (filt_recharged gt 0.9*supply_end) and (ready_end gt 0.8*supply_end) and (filt_clamped lt 0.1*supply_end)
  let clamp_mv = filt_clamped*1e3
else
  echo "error: ready_n high did not clamp a charged filt low"
  let failed = 1
end

if failed
  quit 1
end
print tau_us clamp_mv
.endc
.end
