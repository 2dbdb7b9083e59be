monrail output block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_output.spice

.param vdd=1.8

* supply: 0.9 V plateau with filt held low, then the full supply
vsupply vdd 0 pwl(0 0 10u 0.9 30u 0.9 40u {vdd})

* filt: trapezoid through the deglitch resistor, deglitch capacitor on the node
* The edges are about 0.6 V/us, the slope of filt when the comparator releases it, so the
* measured RST_N edges are the ones the monitor makes.
vramp ramp 0 pwl(0 0 45u 0 48u {vdd} 55u {vdd} 58u 0)
xfilter_r ramp filt 0 sky130_fd_pr__res_xhigh_po W=0.69 L=126 mult=1 m=1
xfilter_c filt 0 sky130_fd_pr__cap_mim_m3_1 W=17 L=17 MF=1 m=1

xdut vdd 0 filt rst_n monrail_output

* next stage, a few gates and a wire
xload rst_n 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

* known-answer signals for the threshold measurement: rises at 46.4 us (0.7 V), falls at 57.2 us (0.4 V)
vcheck_ramp check_ramp 0 pwl(45u 0 48u 1.5 55u 1.5 58u 0)
vcheck_out check_out 0 pwl(0 0 46.4u 0 46.41u 1 57.2u 1 57.21u 0)

.control
set num_threads=1
save vdd filt rst_n vsupply#branch check_ramp check_out
tran 0.1n 65u 0 1n

let failed = 0
let margin = v(rst_n) - 0.5*v(vdd)

* measurement self-check
let check_margin = v(check_out) - 0.5
let t_check_up = -1
let t_check_down = -1
meas tran t_check_up when check_margin=0 rise=1 from=45u to=55u
meas tran t_check_down when check_margin=0 fall=1 from=55u to=65u
let check_up = -1
let check_down = -1
if t_check_up gt 0
  meas tran check_up find v(check_ramp) at=t_check_up
end
if t_check_down gt 0
  meas tran check_down find v(check_ramp) at=t_check_down
end
if (abs(check_up - 0.7) gt 5m) or (abs(check_down - 0.4) gt 5m)
  echo "error: threshold measurement self-check failed"
  quit 1
end

* reset held at VDD = 0.9 V with filt low
meas tran supply_low find v(vdd) at=29u
meas tran filt_low find v(filt) at=29u
meas tran rst_at_0v9 find v(rst_n) at=29u
if (abs(supply_low - 0.9) lt 5m) and (filt_low lt 10m)
  let rst_low_at_0v9 = rst_at_0v9/supply_low
  print rst_low_at_0v9
else
  echo "error: no 0.9 V plateau with filt low"
  let failed = 1
end

* thresholds and edges on the filt ramp, from a confirmed low output
meas tran supply_full find v(vdd) at=44u
meas tran rst_before find v(rst_n) at=44u
meas tran rst_top find v(rst_n) at=54u
meas tran rst_end find v(rst_n) at=64u
let t_up = -1
let t_down = -1
meas tran t_up when margin=0 rise=1 from=45u to=55u
meas tran t_down when margin=0 fall=1 from=55u to=65u
let clean = 0
if (t_up gt 45u) and (t_up lt 54u) and (t_down gt 55u) and (t_down lt 64u)
  let t_settled = t_up + 1u
  meas tran floor_high min margin from=$&t_settled to=55u
  let t_settled = t_down + 1u
  meas tran ceiling_low max margin from=$&t_settled to=65u
  let clean = (floor_high gt 0) and (ceiling_low lt 0)
end
let ordered = (rst_before lt 0.1*supply_full) and (rst_top gt 0.9*supply_full) and (rst_end lt 0.1*supply_full)
if ordered and clean
  meas tran vth_up_v find v(filt) at=t_up
  meas tran vth_down_v find v(filt) at=t_down
  meas tran t_rise_start when v(rst_n)=0.1*supply_full rise=1 from=45u
  meas tran t_rise_end when v(rst_n)=0.9*supply_full rise=1 from=45u
  meas tran t_fall_start when v(rst_n)=0.9*supply_full fall=1 from=55u
  meas tran t_fall_end when v(rst_n)=0.1*supply_full fall=1 from=55u
  let t_rise_ns = (t_rise_end - t_rise_start)*1e9
  let t_fall_ns = (t_fall_end - t_fall_start)*1e9
  print vth_up_v vth_down_v t_rise_ns t_fall_ns
else
  echo "error: RST_N did not follow the filt ramp once each way"
  let failed = 1
end

* static supply current with filt at each rail
if ordered
  meas tran i_high avg vsupply#branch from=52u to=55u
  meas tran i_low avg vsupply#branch from=62u to=65u
  let i_filt_high_na = -i_high*1e9
  let i_filt_low_na = -i_low*1e9
  print i_filt_high_na i_filt_low_na
end

if failed
  quit 1
end
.endc
.end
