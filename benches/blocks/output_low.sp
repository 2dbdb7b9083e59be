monrail output block testbench: RST_N at low supply with filt held low
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_output.spice

* three copies, the supply of each ramped from 0 to 1.0 V in 1, 10 and 100 us
vsupply1 source1 0 pwl(0 0 1u 1.0 120u 1.0)
vsupply10 source10 0 pwl(0 0 10u 1.0 120u 1.0)
vsupply100 source100 0 pwl(0 0 100u 1.0 120u 1.0)
rsupply1 source1 vdd1 10
rsupply10 source10 vdd10 10
rsupply100 source100 vdd100 10

* filt held at VSS through the deglitch resistor, with the filter capacitor
.subckt held_low vdd rst_n filt
xfilter_r filt 0 0 sky130_fd_pr__res_xhigh_po W=0.35 L=88 mult=1 m=1
xfilter_c filt 0 sky130_fd_pr__cap_mim_m3_1 W=15.5 L=15.5 MF=1 m=1
xdut vdd 0 filt rst_n monrail_output
* next stage, one kit inverter and nothing else
xload rst_n 0 0 vdd vdd load_out sky130_fd_sc_hd__inv_1
.ends
x1 vdd1 rst_n1 filt1 held_low
x10 vdd10 rst_n10 filt10 held_low
x100 vdd100 rst_n100 filt100 held_low

* known answer: RST_N / VDD peaks at 0.3 at VDD = 0.6 V inside the window and at
* 0.5 at VDD = 0.2 V outside it
vcheck_vdd check_vdd 0 pwl(0 0 10u 1.0 120u 1.0)
vcheck_out check_out 0 pwl(0 0 2u 0.1 3u 0.03 6u 0.18 7u 0.07 10u 0.1 120u 0.1)

.control
set num_threads=1
save vdd1 vdd10 vdd100 rst_n1 rst_n10 rst_n100 filt1 filt10 filt100 check_vdd check_out
* uic: every node starts at 0 V with the supply, so no operating point (and no
* false one) is solved
tran 10n 120u 0 20n uic

* every saved circuit node within the rails, checked by post.py rails
set wr_singlescale
set wr_vecnames
wrdata rails.dat v(vdd1) v(vdd10) v(vdd100) v(rst_n1) v(rst_n10) v(rst_n100) v(filt1) v(filt10) v(filt100)

let failed = 0

* measurement self-check; 1 nV keeps the ratio finite at 0 V
let check_frac = v(check_out)/(v(check_vdd) + 1n)
let t_low = -1
let t_high = -1
meas tran t_low when v(check_vdd)=0.4 rise=1
meas tran t_high when v(check_vdd)=0.9 rise=1
let check_max = -1
if (t_low gt 0) and (t_high gt t_low)
  meas tran check_max max check_frac from=t_low to=t_high
end
if abs(check_max - 0.3) gt 1m
  echo "error: low-supply measurement self-check failed"
  quit 1
end

* each ramp: filt held low over the window, RST_N low at 1.0 V, then the highest RST_N / VDD
let worst = vector(3)
let index = 0
foreach ramp 1 10 100
  let frac = v(rst_n$ramp)/(v(vdd$ramp) + 1n)
  let t_low = -1
  let t_high = -1
  meas tran t_low when v(vdd$ramp)=0.4 rise=1
  meas tran t_high when v(vdd$ramp)=0.9 rise=1
  meas tran filt_max max v(filt$ramp) from=0 to=120u
  meas tran rst_end find v(rst_n$ramp) at=119u
  if (t_low gt 0) and (t_high gt t_low) and (filt_max lt 0.05) and (rst_end lt 0.05)
    meas tran frac_max max frac from=t_low to=t_high
    let worst[index] = frac_max
  else
    echo "error: the $ramp us ramp did not pass 0.4 and 0.9 V with filt and RST_N low"
    let failed = 1
  end
  let index = index + 1
end

if failed
  quit 1
end
let rst_frac_1us = worst[0]
let rst_frac_10us = worst[1]
let rst_frac_100us = worst[2]
let rst_frac_max = vecmax(worst)
print rst_frac_1us rst_frac_10us rst_frac_100us rst_frac_max
.endc
.end
