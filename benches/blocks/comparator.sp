monrail comparator block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_comparator.spice

.param vdd=1.8
.param vref_level=0.42
.param vth_design=1.55
.param overdrive={0.09*vref_level}
.param above={vref_level*(vdd/vth_design - 1)}

* supply, stepped to 1.40 V at 430 us with a 10 ns edge
vsupply vdd 0 pwl(0 0 20u {vdd} 430u {vdd} 430.01u 1.4 440u 1.4)
vmeasure vdd vdd_cmp 0

* pbias from a low-VT diode unit
ibias pbias 0 200n
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref through the output impedance of the reference's follower
vreference vref_source 0 {vref_level}
rreference vref_source vref 200k
cvref vref 0 5f

* vdiv - vref: +25 mV, down to -25 mV and back at 1 mV/us referred to VDD, then to the
* corner's supply and, with the supply step, 9 % of vref below
vdifference vdiv_source vref_source pwl(0 25m 40u 25m 227.3u -25m 414.6u 25m 416u {above}
+ 430u {above} 430.01u {-overdrive} 440u {-overdrive})
rdivider vdiv_source vdiv 600k
cdivider vdiv 0 50f

xdut vdd_cmp 0 vdiv vref pbias cs_out monrail_comparator

* deglitch resistor and capacitor as the load
xfilter_r cs_out filt 0 sky130_fd_pr__res_xhigh_po W=0.35 L=70 mult=1 m=1
xfilter_c filt 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1

* known answers: the trip signal falls at 140 us (0.100 V) and rises at 364.6 us (0.050 V);
* the step signal crosses half of the stepped supply 250 ns after the step
vcheck_ramp check_ramp 0 pwl(40u 0 227.3u 0.1873 414.6u 0)
vcheck_out check_out 0 pwl(0 1 140u 1 140.01u 0 364.6u 0 364.61u 1)
vcheck_step check_step 0 pwl(0 {vdd} 430u {vdd} 430.01u 1.4 430.49u 0)

.control
set num_threads=1
save vdd cs_out vdiv vref vmeasure#branch check_ramp check_out check_step
tran 20n 440u 0 100n

* every saved circuit node within the rails, checked by post.py rails
set wr_singlescale
set wr_vecnames
wrdata rails.dat v(vdd) v(cs_out) v(vdiv) v(vref)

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

* supply current with the supply good
let high_before = -1
meas tran high_before find margin at=39.9u
meas tran vdd_before find v(vdd) at=39.9u
if high_before gt 0.4*vdd_before
  meas tran i_good avg vmeasure#branch from=30u to=39.9u
  let i_vdd_ua = i_good*1e6
  print i_vdd_ua
else
  echo "error: cs_out not high before the ramp"
  let failed = 1
end

* trips on the ramp, and no bounce within 2 us after each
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

* overdrive step with the supply step, from a confirmed release
let high_step = -1
meas tran high_step find margin at=429.9u
let t_fall = -1
meas tran t_fall when margin=0 fall=1 from=430u
if (high_step gt 0.4*vdd_before) and (t_fall gt 0)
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
