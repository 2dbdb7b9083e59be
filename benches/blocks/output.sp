monrail output block testbench
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_output.spice

.param vdd=1.8

* supply: 0.9 V plateau with filt held low, then the full supply
vsupply vsource 0 pwl(0 0 10u 0.9 30u 0.9 40u {vdd})
rsupply vsource vdd 10

* filt through the deglitch resistor and capacitor, ramped up and down in
* 100 us each, so it moves under 10 mV in the filter's time constant
vramp ramp 0 pwl(0 0 45u 0 145u {vdd} 155u {vdd} 255u 0 265u 0)
xfilter_r ramp filt 0 sky130_fd_pr__res_xhigh_po W=0.35 L=88 mult=1 m=1
xfilter_c filt 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1

xdut vdd 0 filt rst_n monrail_output

* next stage, a few gates and a wire
xload rst_n 0 sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1

* known answer for the trip measurement: 0.7 of 1.5 V up at 115 us, 0.4 of
* 1.5 V down at 215 us
vcheck_ramp check_ramp 0 pwl(45u 0 145u 1.5 155u 1.5 255u 0)
vcheck_out check_out 0 pwl(0 0 115u 0 115.01u 1 215u 1 215.01u 0)

.control
set num_threads=1
save vdd filt rst_n check_ramp check_out
* uic: every node starts at 0 V with the supply, so no operating point (and no
* false one) is solved
tran 10n 265u 0 50n uic

* every saved circuit node within the rails, checked by post.py rails
set wr_singlescale
set wr_vecnames
wrdata rails.dat v(vdd) v(filt) v(rst_n)

let failed = 0
let margin = v(rst_n) - 0.5*v(vdd)

* measurement self-check
let check_margin = v(check_out) - 0.5
let t_check_up = -1
let t_check_down = -1
meas tran t_check_up when check_margin=0 rise=1 from=45u to=150u
meas tran t_check_down when check_margin=0 fall=1 from=150u to=265u
let check_up = -1
let check_down = -1
if t_check_up gt 0
  meas tran check_up find v(check_ramp) at=t_check_up
end
if t_check_down gt 0
  meas tran check_down find v(check_ramp) at=t_check_down
end
if (abs(check_up/1.5 - 0.7) gt 1m) or (abs(check_down/1.5 - 0.4) gt 1m)
  echo "error: trip measurement self-check failed"
  quit 1
end

* reset held at VDD = 0.9 V with filt low
meas tran supply_low find v(vdd) at=29u
meas tran filt_low find v(filt) at=29u
meas tran rst_at_0v9 find v(rst_n) at=29u
if (abs(supply_low - 0.9) lt 5m) and (filt_low lt 10m)
  let rst_low_at_0v9 = rst_at_0v9/supply_low
else
  echo "error: no 0.9 V plateau with filt low"
  let failed = 1
end

* trips on the filt ramp, from a confirmed low output, one clean edge each way
meas tran supply_full find v(vdd) at=44u
meas tran rst_before find v(rst_n) at=44u
meas tran rst_top find v(rst_n) at=150u
meas tran rst_end find v(rst_n) at=264u
let t_up = -1
let t_down = -1
meas tran t_up when margin=0 rise=1 from=45u to=150u
meas tran t_down when margin=0 fall=1 from=150u to=265u
let clean = 0
if (t_up gt 45u) and (t_up lt 149u) and (t_down gt 155u) and (t_down lt 264u)
  let t_settled = t_up + 1u
  meas tran floor_high min margin from=$&t_settled to=150u
  let t_settled = t_down + 1u
  meas tran ceiling_low max margin from=$&t_settled to=265u
  let clean = (floor_high gt 0) and (ceiling_low lt 0)
end
let ordered = (rst_before lt 0.1*supply_full) and (rst_top gt 0.9*supply_full) and (rst_end lt 0.1*supply_full)
if ordered and clean
  meas tran filt_up find v(filt) at=t_up
  meas tran filt_down find v(filt) at=t_down
  let trip_rise_frac = filt_up/supply_full
  let trip_fall_frac = filt_down/supply_full
else
  echo "error: RST_N did not follow the filt ramp once each way"
  let failed = 1
end

if failed
  quit 1
end
print rst_low_at_0v9 trip_rise_frac trip_fall_frac
.endc
.end
