monrail divider: threshold steps over the 32 trim codes with the supply at 1.54 V
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../build/netlist/monrail_divider.spice

vsupply supply 0 1.54
rsupply supply vdd 10
xdut vdd 0 trim0 trim1 trim2 trim3 trim4 vdiv monrail_divider

* next stage: side A of the comparator's input pair, body on VDD, tail fed with
* 1 uA, drains held near 0.6 V by the loads
itail vdd tail 1u
xpair1 drain vdiv tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xpair2 drain vdiv tail vdd sky130_fd_pr__pfet_01v8_lvt W=8 L=8 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
vdrain drain 0 0.6

* trim pins from a register output
vtrim0 drive0 0 0
vtrim1 drive1 0 0
vtrim2 drive2 0 0
vtrim3 drive3 0 0
vtrim4 drive4 0 0
rtrim0 drive0 trim0 1k
rtrim1 drive1 trim1 1k
rtrim2 drive2 trim2 1k
rtrim3 drive3 trim3 1k
rtrim4 drive4 trim4 1k

* Newton from zero can land on a false solution of the res_xhigh_po model (a unit at hundreds of
* volts, seen at ff -40 C), so every op starts with gmin stepping. At the default tolerance an op
* can stop 2e-4 off in the ratio, about 3 % of a step, so the tolerance is tightened.
.option noopiter reltol=1e-6 vntol=1e-9

.save vdd vdiv trim0 trim1 trim2 trim3 trim4

.control
set num_threads=1
setplot const
let high = 1.54
let ratio = vector(32) * 0
let applied = vector(32) * 0
let n = 0

* index n holds the code c = n - 16, whose pins are n with bit 4 inverted
while n lt 32
  let pins = n + 16 - 32 * floor((n + 16) / 32)
  let level0 = high * (pins - 2 * floor(pins / 2))
  let level1 = high * (floor(pins / 2) - 2 * floor(pins / 4))
  let level2 = high * (floor(pins / 4) - 2 * floor(pins / 8))
  let level3 = high * (floor(pins / 8) - 2 * floor(pins / 16))
  let level4 = high * (floor(pins / 16) - 2 * floor(pins / 32))
  alter vtrim0 dc = $&level0
  alter vtrim1 dc = $&level1
  alter vtrim2 dc = $&level2
  alter vtrim3 dc = $&level3
  alter vtrim4 dc = $&level4
  op

  * a code counts only if the op ran and every pin reached its level
  let applied[n] = (abs(v(trim0) - level0) lt 0.01) * (abs(v(trim1) - level1) lt 0.01) * (abs(v(trim2) - level2) lt 0.01) * (abs(v(trim3) - level3) lt 0.01) * (abs(v(trim4) - level4) lt 0.01)
  let ratio[n] = v(vdiv) / v(vdd)
  let n = n + 1
end

* every code solved, with vdiv a tap strictly inside the string
let valid = applied * (ratio gt 0.001) * (ratio lt 0.999)
if vecmin(valid) gt 0.5
  let threshold = 1 / ratio
  let centre = (threshold[15] + threshold[16]) / 2
  let steps = abs(threshold[1,31] - threshold[0,30])
  let reach = vector(2)
  let reach[0] = centre - threshold[0]
  let reach[1] = threshold[31] - centre
  let ratio_code0 = ratio[16]
  let step_max_pct = 100 * vecmax(steps) / centre
  let span_min_pct = 100 * vecmin(reach) / centre
  print ratio_code0
  print step_max_pct
  print span_min_pct
else
  echo "error: a code did not solve with its pins at level and vdiv inside the string"
  quit 1
end
.endc
.end
