monrail comparator block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_comparator.spice

.param vdd=1.8

* supply
vsupply vdd 0 pwl(0 0 20u {vdd} 600u {vdd})
vmeasure vdd vdd_cmp 0

* pbias from a low-VT diode unit
ibias pbias 0 200n
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* vref through the reference's output impedance
vreference vref_source 0 0.141
rreference vref_source vref 300k

* vdiv - vref: +12 mV, down to -12 mV and back at 1 mV/us referred to VDD, then a 13 mV overdrive step
vdifference vdiv_source vref_source pwl(0 12m 40u 12m 300u -12m 560u 12m 590u 12m 590.01u -13m 600u -13m)
rdivider vdiv_source vdiv 600k
cdivider vdiv 0 50f

xdut vdd_cmp 0 vdiv vref pbias cs_out monrail_comparator

* deglitch resistor and capacitor as the load
xfilter_r cs_out filt 0 sky130_fd_pr__res_xhigh_po W=0.35 L=88 mult=1 m=1
xfilter_c filt 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1

* known answer for the trip measurement: falls at 170 us (0.13 V), rises at 480 us (0.08 V)
vcheck_ramp check_ramp 0 pwl(40u 0 300u 0.26 560u 0)
vcheck_out check_out 0 pwl(0 1 170u 1 170.01u 0 480u 0 480.01u 1)

.control
set num_threads=1
save vdd cs_out vdiv vref vmeasure#branch check_ramp check_out
tran 20n 600u 0 100n

let failed = 0
let dv = v(vdiv) - v(vref)
let margin = v(cs_out) - 0.5*v(vdd)

* measurement self-check
let check_margin = v(check_out) - 0.5
let t_check_down = -1
let t_check_up = -1
meas tran t_check_down when check_margin=0 fall=1 from=40u to=300u
meas tran t_check_up when check_margin=0 rise=1 from=300u to=560u
let check_down = -1
let check_up = -1
if t_check_down gt 0
  meas tran check_down find v(check_ramp) at=t_check_down
end
if t_check_up gt 0
  meas tran check_up find v(check_ramp) at=t_check_up
end
if (abs(check_down - 0.13) gt 1m) or (abs(check_up - 0.08) gt 1m)
  echo "error: trip measurement self-check failed"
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
meas tran t_assert when margin=0 fall=1 from=40u to=300u
meas tran t_release when margin=0 rise=1 from=300u to=560u
let bounce_down = 1
let bounce_up = -1
if (t_assert gt 40u) and (t_assert lt 298u)
  let t_settled = t_assert + 2u
  meas tran bounce_down max margin from=$&t_settled to=300u
end
if (t_release gt 300u) and (t_release lt 558u)
  let t_settled = t_release + 2u
  meas tran bounce_up min margin from=$&t_settled to=560u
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

* 13 mV overdrive step, from a confirmed release
let high_step = -1
meas tran high_step find margin at=589.9u
let t_fall = -1
meas tran t_fall when margin=0 fall=1 from=590u
if (high_step gt 0.4*vdd_before) and (t_fall gt 0)
  let t_fall_ns = (t_fall - 590u)*1e9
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
