monrail divider block testbench: vdiv after a supply step, at four trim codes
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../../build/netlist/monrail_divider.spice

* supply: up from 0 V, settled at 1.8 V, then down to 1.40 V in 10 ns at 14 us
vsupply vsource 0 pwl(0 0 1u 1.8 14u 1.8 14.01u 1.4 24u 1.4)
rsupply vsource vdd 10

* trim pins from register outputs on the same supply
rhigh vdd pin_high 1k
rlow 0 pin_low 1k

* codes 00000, 01111, 10000 and 11111 (TRIM0 first)
xcode0 vdd 0 pin_low pin_low pin_low pin_low pin_low vdiv0 monrail_divider
xcode15 vdd 0 pin_high pin_high pin_high pin_high pin_low vdiv15 monrail_divider
xcode16 vdd 0 pin_low pin_low pin_low pin_low pin_high vdiv16 monrail_divider
xcode31 vdd 0 pin_high pin_high pin_high pin_high pin_high vdiv31 monrail_divider

* next stage, the comparator's input pair: side A on vdiv, side B on vref, each two
* pfet_01v8_lvt W 8 L 8 nf 2 with the body on VDD, drains held near 0.6 V by the loads
* and the tail fed from a copy of the pbias unit, five units wide
ibias pbias 0 200n
xbias pbias pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vreference vref_source 0 0.42
rreference vref_source vref 10k
vdrain drain 0 0.6

.subckt pair vdiv vref drain pbias vdd
xtail tail pbias vdd vdd sky130_fd_pr__pfet_01v8_lvt W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xa1 drain vdiv tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xa2 drain vdiv tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xb1 drain vref tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xb2 drain vref tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
.ends
xpair0 vdiv0 vref drain pbias vdd pair
xpair15 vdiv15 vref drain pbias vdd pair
xpair16 vdiv16 vref drain pbias vdd pair
xpair31 vdiv31 vref drain pbias vdd pair

* known answer: 100 kOhm and 1 pF after the same edge, 63 % of the change
* 104.47 ns after its start
vcheck check_drive 0 pwl(0 0 14u 0 14.01u -1 24u -1)
rcheck check_drive check 100k
ccheck check 0 1p

.control
set num_threads=1
save vdd vdiv0 vdiv15 vdiv16 vdiv31 check
* uic: every node starts at 0 V with the supply, so no operating point (and no
* false one) is solved
tran 1n 24u 0 10n uic

* every saved circuit node within the rails, checked by post.py rails
set wr_singlescale
set wr_vecnames
wrdata rails.dat v(vdd) v(vdiv0) v(vdiv15) v(vdiv16) v(vdiv31)

let failed = 0
let t_step = 14u

* measurement self-check
let tau = 100n
let edge = 10n
let expected = tau*ln(tau*(exp(edge/tau) - 1)/(0.37*edge))
let t_check = -1
meas tran t_check when v(check)=-0.63 fall=1 from=14u
if abs(t_check - t_step - expected) gt 0.01*expected
  echo "error: step measurement self-check failed"
  quit 1
end

* supply at its levels before and after the step
meas tran vdd_before find v(vdd) at=13.99u
meas tran vdd_after find v(vdd) at=23.99u
if (abs(vdd_before - 1.8) gt 1m) or (abs(vdd_after - 1.4) gt 1m)
  echo "error: supply not at 1.8 V before or 1.40 V after the step"
  quit 1
end

* each code: settled before and after, then the time to 63 % of the change
let pole = vector(4)
let index = 0
foreach code 0 15 16 31
  meas tran start find v(vdiv$code) at=13.99u
  meas tran start_early find v(vdiv$code) at=12.99u
  meas tran final find v(vdiv$code) at=23.99u
  meas tran final_early find v(vdiv$code) at=22.99u
  let change = final - start
  let settled = (abs(start - start_early) lt 2e-3*abs(change)) and (abs(final - final_early) lt 2e-3*abs(change))
  if settled and (change lt -0.05)
    let level = start + 0.63*change
    let t_cross = -1
    meas tran t_cross when v(vdiv$code)=$&level fall=1 from=14u
    if t_cross gt t_step
      let pole[index] = (t_cross - t_step)*1e6
    else
      echo "error: vdiv of code $code did not cross 63 % of its change"
      let failed = 1
    end
  else
    echo "error: vdiv of code $code not settled before and after the step"
    let failed = 1
  end
  let index = index + 1
end

if failed
  quit 1
end
let pole_code0_us = pole[0]
let pole_code15_us = pole[1]
let pole_code16_us = pole[2]
let pole_code31_us = pole[3]
let pole_us = vecmax(pole)
print pole_code0_us pole_code15_us pole_code16_us pole_code31_us pole_us
.endc
.end
