monrail comparator block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_comparator.spice
.include ../../build/netlist/monrail_reference.spice
.include ../../build/netlist/monrail_deglitch.spice

.param vdd=1.8
.param level=1.54
.param vth_design=1.55
.param overdrive={0.09*0.42}

* supply: held at the falling threshold for the ramp, then the corner's supply
* and a step to 1.40 V at 430 us with a 10 ns edge
vsupply vsource 0 pwl(0 0 20u {level} 414.6u {level} 416u {vdd} 430u {vdd} 430.01u 1.4 440u 1.4)
rsupply vsource vdd 10
vmeasure vdd vdd_cmp 0

* the reference sets vref and pbias, so the tail follows the loop current of the
* corner; the deglitch cell loads cs_out and holds the pull-up of ready_n
xreference vdd 0 vref pbias ready_n monrail_reference
xdeglitch cs_out filt ready_n vdd 0 monrail_deglitch
cvref vref 0 4f
ccouple vref vdd 1f
cpbias pbias 0 6f

* vdiv - vref: +25 mV, down to -25 mV and back at 1 mV/us referred to VDD, then
* the margin of the corner's supply and, with the supply step, 9 % of vref below;
* vdiv is taken from a copy of vref through the divider's tap resistance
efollow follow 0 vref 0 1
vdifference vdiv_source follow pwl(0 25m 40u 25m 227.3u -25m 414.6u 25m
+ 416u {0.42*(vdd/vth_design - 1)} 430u {0.42*(vdd/vth_design - 1)} 430.01u {-overdrive} 440u {-overdrive})
rdivider vdiv_source vdiv 600k
cdivider vdiv 0 50f

xdut vdd_cmp 0 vdiv vref pbias cs_out monrail_comparator

* known answers: the trip signal falls at 140 us (0.100 V) and rises at 364.6 us (0.050 V);
* the step signal crosses half of the stepped supply 250 ns after the step
vcheck_ramp check_ramp 0 pwl(40u 0 227.3u 0.1873 414.6u 0)
vcheck_out check_out 0 pwl(0 1 140u 1 140.01u 0 364.6u 0 364.61u 1)
vcheck_step check_step 0 pwl(0 {vdd} 430u {vdd} 430.01u 1.4 430.49u 0)

.control
set num_threads=1
save vdd cs_out vdiv vref ready_n vmeasure#branch check_ramp check_out check_step
* uic: every node starts at 0 V with the supply, so no operating point (and no
* false one) is solved
tran 20n 440u 0 100n uic

* every saved circuit node within the rails, checked by post.py rails
set wr_singlescale
set wr_vecnames
wrdata rails.dat v(vdd) v(cs_out) v(vdiv) v(vref) v(ready_n)

let failed = 0
let dv = v(vdiv) - v(vref)
let margin = v(cs_out) - 0.5*v(vdd)

* measurement self-checks
let check_margin = v(check_out) - 0.5
let t_check_down = -1
let t_check_up = -1
meas tran t_check_down when check_margin=0 fall=1 from=40u to=227.3u
meas tran t_check_up when check_margin=0 rise=1 from=227.3u to=414.6u
let check_down = -1
let check_up = -1
if t_check_down gt 0
  meas tran check_down find v(check_ramp) at=t_check_down
end
if t_check_up gt 0
  meas tran check_up find v(check_ramp) at=t_check_up
end
if (abs(check_down - 0.1) gt 1m) or (abs(check_up - 0.05) gt 1m)
  echo "error: trip measurement self-check failed"
  quit 1
end
let check_step_margin = v(check_step) - 0.5*v(vdd)
let t_check_step = -1
meas tran t_check_step when check_step_margin=0 fall=1 from=430u
if abs(t_check_step - 430.25u) gt 2n
  echo "error: step measurement self-check failed"
  quit 1
end

* the reference running at the threshold: vref in its window and ready_n low
meas tran vdd_before find v(vdd) at=39.9u
meas tran vref_before find v(vref) at=39.9u
meas tran ready_before find v(ready_n) at=39.9u
if (abs(vdd_before - 1.54) gt 5m) or (vref_before lt 0.38) or (vref_before gt 0.46) or (ready_before gt 0.2*vdd_before)
  echo "error: supply not at 1.54 V, vref outside 0.38 to 0.46 V or ready_n not low before the ramp"
  quit 1
end

* trips on the ramp, and no bounce within 2 us after each
let high_before = -1
meas tran high_before find margin at=39.9u
let t_assert = -1
let t_release = -1
meas tran t_assert when margin=0 fall=1 from=40u to=227.3u
meas tran t_release when margin=0 rise=1 from=227.3u to=414.6u
let bounce_down = 1
let bounce_up = -1
if (t_assert gt 40u) and (t_assert lt 225u)
  let t_settled = t_assert + 2u
  meas tran bounce_down max margin from=$&t_settled to=227.3u
end
if (t_release gt 227.3u) and (t_release lt 412u)
  let t_settled = t_release + 2u
  meas tran bounce_up min margin from=$&t_settled to=414.6u
end
if (high_before gt 0.4*vdd_before) and (bounce_down lt -0.1) and (bounce_up gt 0.1)
  meas tran dv_down find dv at=t_assert
  meas tran dv_up find dv at=t_release
  let trip_up_mv = dv_up*1e3
  let trip_down_mv = dv_down*1e3
  let hyst_in_mv = trip_up_mv - trip_down_mv
  let offset_mv = (trip_up_mv + trip_down_mv)/2
  print trip_up_mv trip_down_mv hyst_in_mv offset_mv
else
  echo "error: no clean assert and release on the ramp"
  let failed = 1
end

* comparator current at the corner's supply, supply good and asserted at the threshold
let high_good = -1
meas tran high_good find margin at=429.9u
meas tran vdd_good find v(vdd) at=429.9u
if high_good gt 0.4*vdd_good
  meas tran i_good avg vmeasure#branch from=425u to=429.9u
  let i_vdd_ua = i_good*1e6
  print i_vdd_ua
else
  echo "error: cs_out not high at the corner's supply"
  let failed = 1
end
meas tran i_low avg vmeasure#branch from=225u to=227.3u
let i_asserted_ua = i_low*1e6
print i_asserted_ua

* overdrive step with the supply step, from the confirmed release above
let t_fall = -1
meas tran t_fall when margin=0 fall=1 from=430u
if (high_good gt 0.4*vdd_good) and (t_fall gt 0)
  let t_fall_ns = (t_fall - 430u)*1e9
  print t_fall_ns
else
  echo "error: no release before the step or no assert after it"
  let failed = 1
end

if failed
  quit 1
end
.endc
.end
