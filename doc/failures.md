# Design failures

Each note gives what failed, the cause and the fix. Runs are schematic
simulations of one block or of the whole monitor.

## Start-up node held half-way at ff 85 °C

The start-up node `st` of the reference sat at 0.45 V after the loop had
started, so the kick device stayed partly on and added about 0.3 µA. The
weak pull-up of `st` was stronger at ff 85 °C than the single loop unit that
pulls it down. Three loop units now pull `st` down, and the pull-up is gated
by `nb` so it is weakest while the loop runs. `st` settles below 25 mV at
every corner.

## pfet_01v8 at L = 20 µm stops the ss simulation

A pull-up of pfet_01v8 W = 0.42 µm, L = 20 µm aborted every ss run with a
fatal BSIM4 parameter check (Pclm not positive). The kit's bin for long
pfet_01v8 devices is broken at the ss corner. Long pull-ups of pfet_01v8 are
now at most L = 8 µm, and the low-VT pull-up of `ready_n` (pfet_01v8_lvt,
L = 20 µm) was checked at ss −40 °C.

## Reference drift of 5.5 mV over temperature

The first reference had its own 200 nA branch, a standard-VT diode of
W/L = 2/2 and four low-VT units of the same size. vref rose by 5.5 mV from
−40 to 85 °C at tt, which is 55 mV at the supply after the divider. The PTAT
term n·U_T·ln 4 was too large for the temperature coefficient of the
threshold difference at this loop current. The pair now uses the loop's own
diode MN1 as its standard-VT side and three low-VT units of the same size,
so vref is 0.141 V and moves by less than 0.5 mV from −40 to 85 °C. The
separate branch was removed, which saves 0.2 µA. vref now lies below the
0.15 V that the plan gave, and the divider ratio was scaled to it.

## Held sags and dips read as "supply good"

The dip bench found RST_N high with VDD held at 0.7 to 0.9 V (tt and
ss −40 °C) and a release at 0.93 V on the way back from a dip. Below about
1 V, pbias falls to near VSS, because MP2 can no longer carry the unit
current, so every pbias mirror is fully on. The ready replica then carried
its full current and the pull-down of `ready_n` was four times the unit
against a pull-up of a few nA, so `ready_n` stayed low and the clamp off,
while the comparator's latch held its last state and the common-source load
kept filt high. Three changes that kept this structure did nothing (the
clamp at W = 2 µm, L = 0.15 µm with a stack of two pull-ups; a pbias unit
as pull-up with six pull-down units; the kick device at L = 8 µm).

The fix makes `ready_n` a current comparator in the reference. The replica is
one tail unit in series with one input device of the pair (same W and L, gate
at vref), so it starves exactly when the pair does. Its diode MN6 and the 1:1
mirror MN7 pull `ready_n` down against half a mirror unit (two units in
series), so `ready_n` rises once the replica carries less than half its
current. A switch gated by `nb` opens the mirror while the loop is off, so
the start-up kick, which pulls pbias low, reads as not ready. A low-VT keeper
(pfet_01v8_lvt, gate at pbias) still conducts at 0.7 V, ss −40 °C, and the
clamp is now nfet_01v8_lvt, so it turns on there too. The always-on pull-up
of the deglitch cell, 0.18 to 0.42 µA, was removed: it was as large as the
replica current. Held sags at 0.7 and 0.9 V now assert at tt and ss −40 °C in a debug run of the whole monitor.

## Step to 1.40 V asserted after 2.04 µs at ss −40 °C

With the trimmed code (+3), the step from 1.8 to 1.40 V left only 0.14 V of
overdrive, and RST_N fell 2.04 µs after the step. Internal nodes of a debug
run showed two parts: vdiv first dips with the supply through the well
capacitance of the switches and then recovers through the string, crossing
back above vref for about 0.5 µs, and the pair then needed about 1.2 µs to
slew outa through its 0.2 pF. Six tail units instead of three gave 1.42 µs,
but the hysteresis at ff 85 °C fell from 23 to 12 mV (four units: 13 mV),
and thirty cross-coupled units more than restored it at tt (67 mV) without
moving it at ff. The fix keeps three tail units and narrows the pair from
W = 20 to 12 µm, which halves its gate load on vdiv: 1.92 µs at ss −40 °C,
22.0 mV of hysteresis at ff 85 °C and 44.5 mV at ss −40 °C (W = 10 µm gave
19.4 mV at ff 85 °C; W = 14 µm gave 1.94 µs and 46.5 mV). Both margins are
thin; the comparator's hysteresis depends on its current at ff 85 °C, which
the next design step must remove.

## vref moves 3 mV from 1.35 to 1.8 V at ss −40 °C

The startup row asks for vref within 2 % (2.7 mV) of its settled value from
1.35 V up. At ss −40 °C the schematic holds it only from 1.50 V: vref rises by
about 10 mV/V. DC sweeps of the reference alone separate the causes. The loop
current rises by 40 % from 1.2 to 1.8 V, through the channel-length
modulation of MP1 (its drain at nb, while the diode MP2 sits at VSG) and the
drain-induced barrier lowering of MN2 and of the follower MN4 (drain at VDD).
Three attempts, none kept: (1) every pbias unit at L = 1 µm, W = 8 µm: 1.42 V
in the startup bench; (2) MP1 and MP2 at L = 1 µm with MN4 and MN5 at
L = 4 µm: 2.3 mV from 1.35 to 1.8 V in DC, a pass, but vref then drifts by
+2.0 mV from −40 to 85 °C at tt, which is 22 mV at the threshold;
(3) the same with MN4 and MN5 at L = 3 µm: 2.85 mV, a miss. With an ideal
cascode on MP1 and MN2 at L = 8 µm the loop current still rises by 5 %. The
row needs a cascoded loop (or a locally regulated supply for the reference),
and stays open.

## Dies that never release at −40 °C

The first full run with mismatch found 14 of 90 trim runs in which RST_N
never rose at 1.8 V: six of ten seeds at ff −40 °C, three at tt −40 °C and
one seed at ss at every temperature. `ready_n` stayed high. Two faults of the
ready comparator added up. The switch MN8 under its mirror was drawn at
L = 0.5 µm and driven from nb, the gate voltage of the L = 2 µm diode MN1;
the short device's higher threshold left it able to sink only about a third
of the 600 nA of the mirror, so the mirror's source rose. And the low-VT
keeper (one device of L = 12 µm) grew to 160 nA at ff −40 °C while the PTAT
unit current fell, so the pull-ups reached 244 nA against a pull-down of
260 nA. MN8 is now at L = 2 µm, W = 32 µm (eight times MN1), and the keeper
is two devices of L = 20 µm in series (8 to 46 nA), which leaves the pull-down
at least twice the pull-ups at every corner from −40 to 85 °C (DC runs of the
reference). The longer keeper charges `ready_n` more slowly in a dip to
0.7 V at ss −40 °C.

## The step row does not hold over the filter's spread

`make tau` runs step, noise and dip with the deglitch resistor scaled by
0.87 and 1.18, the temperature spread of res_xhigh_po that its model hides
(design review R8). With 1.18, the step from 1.8 to 1.40 V asserts after
2.02 µs at ss −40 °C, against 1.94 µs unscaled: the narrower pair of the fix
above left too little margin. Not fixed yet; the comparator's slew into outa
is the part to shorten.

## Follower cascode lowered vref

An NMOS cascode on the drains of the followers MN4 (for the line
sensitivity of the startup row) dropped vref from 0.141 to 0.131 V, and its
drift from −40 to 85 °C became −1.6 mV at tt. The lost 10 mV had come from
the barrier lowering of the followers at 1.66 V of VDS. The zero-drift vref
rises with the followers' length (127 mV at L = 1.5 µm, 135 mV at 2 µm), so
the pair now uses eight nfet_01v8_lvt followers of W = 2.7, L = 3 µm at 3.5
times the current density of MN1: vref 0.142 V, drift 0.19 mV at tt (DC
runs of the reference alone, schematic).

## Cascode bias left the followers in triode

A single nfet_01v8 diode of W = 0.42, L = 4 µm at 7 nA set the cascode gate
ncas at 0.49 V, which left MN4 with 10 mV of VDS. Two nfet_01v8_lvt diodes
of L = 4 µm in series at 21 nA give 0.91 to 1.08 V over the corners and
about 0.4 V of VDS on MN4.

## Start-up kick came late with its pull-up gated by ncas

With the gates of the start-up pull-up on ncas, that node floated up to
0.44 VDD while the loop was off, and the kick came only at 1.45 V on the
100 µs ramp: the startup row read 1.526 V at tt and 1.704 V at ss_cold. The
gates are back on nb, with four devices of L = 8 µm in series to halve the
running current (59 nA at tt), and the row reads 1.08, 1.19 and 0.79 V at
tt, ss_cold and ff_hot (startup bench, schematic).

## Loop current followed VDD through MP1

The loop current moved by about 30 %/V (205 to 148 nA from 1.8 to 1.0 V at
tt) because MP1, now pfet_01v8_lvt at L = 1 µm, sat at a VSD of 1.3 V
against 0.44 V on the diode MP2. The line sensitivity of vref was 2.0 mV/V.
A wide-swing cascode MPC1 with its own bias brought it to 0.34 mV/V, and
the loop, which then carried 150 nA, got eight units MN2 instead of four.
While the loop is off, the cascode gate pcas floats near VDD and MPC1 stays
off: the kick then held pbias low for good and drew 44 µA at ss. The
start-up now pulls pcas down during the kick (MS8).

## Ready detector against the resistor pull-up

With the always-on res_xhigh_po pull-up of `ready_n` (6.6 MΩ), the low-VT
replica follows the loop down to about 0.7 V at ss −40 °C, while the
pull-up current falls with VDD, so a 3:1 mirror held `ready_n` at 0.18 V at
0.7 V and a 10 ns dip did not assert. A quarter of a loop unit is now taken
from the replica current before the mirror, so the trip no longer depends
on the resistor, and a low-VT switch MN10 doubles that while `ready_n` is
high (hysteresis). The 10 ns dip to 0.7 V then asserts in 0.92 µs at
ss_cold (1.09 µs with the pull-up at R × 1.17). A first version subtracted
half a unit and a whole unit with `ready_n` high: over 24 seeds at ss two
dies never released, because the replica of a mismatched die carries as
little as 0.79 of a unit. The release now needs about 0.7 unit and the mirror
is 8:1, so the pull-up adds a sixth of a unit to each trip point; ten seeds
at ss −40 °C all release (trim bench, schematic).

## The pull-up of ready_n ran away at ff 85 °C

Six res_xhigh_po segments of L = 150 µm for the 6.6 MΩ pull-up gave a false
state at ff 85 °C in the production-trim runs: `ready_n` at about 185 kV
with VDD near 0.95 V, so the dip and powerup benches failed. The model's
voltage coefficient turns the body resistance negative at a high field,
which Newton can reach from a large step. Twelve segments of L = 75 µm, the
same resistance, stayed normal in the same runs.

## Loads matched by area were too slow

Comparator loads in weak inversion of 160 µm² each (W = 16, L = 10 µm) kept
the spread of the hysteresis over seeds to 12 to 20 %, but the comparator
alone took 5 to 6 µs to flip on a supply step to 1.40 V. A 13 mV overdrive
steers only about 0.1 µA of the tail into the load gates on outa. Block
sweeps gave decision time times spread squared roughly constant: 10 % of
spread costs about 5 µs. The loads went back to 12 µm², and then to 6 µm²
at the same W/L for the step row (below).

## Hysteresis lost at ff 85 °C with a weak-inversion pair

pfet_01v8_lvt input pairs of W = 20 µm at L = 2 to 6 µm lost 22 to 55 % of
their hysteresis at ff 85 °C against tt (0.7 to 1.1 mV input-referred at
L = 4 µm). At each trip the two drains differ by about 0.45 V, and the
drain conductance of a short pair favours the low side, which cancels the
hysteresis. A pair of W = 8, L = 8 µm (two a side, IC 1.1) keeps the ratio
of ff to tt at 0.93 to 0.99. Loads in stronger inversion (W = 0.42 to 1 µm,
L = 10 to 40 µm) ran out of headroom at 85 °C: outa came within 0.1 V of the
tail, the pair went into triode, and the hysteresis fell to 0.03 to 0.25 mV.

## Sinks beside the loads took the whole side current

Sinks on outa and outb biased from a third input device on the tail through
a 4.5:1 mirror carried 297 nA of a side's 300 nA, the loads carried 1 nA and
the hysteresis vanished. The sinks now come from half a pbias unit and carry
about half of a side at the trip, so a given load mismatch moves the
hysteresis half as much.

## Hysteresis over seeds is still outside 20 to 50 mV

After the low-VT pair, the sinks and the cross-quad loads, the hysteresis
at the trimmed code spreads over 14.5 to 71.0 mV across ten seeds at −40
and 85 °C (tt, schematic, 11 of 19 runs outside). The current mismatch
between a cross and a diode load is σ = 3.4 to 4.0 % at 12 µm² against
β − 1 = 6.6 %, a ratio of 0.52 to 0.61 where the plan asks for 0.067. The
loads cannot leave moderate inversion within the headroom at 1.40 V, and
they cannot grow without breaking the step row. Attempts recorded above:
larger loads (too slow), loads in strong inversion (no headroom at 85 °C),
a weak-inversion pair (no hysteresis at ff 85 °C), sinks. The project row
`hysteresis_seeds` stays open with this figure.

## outa and outb coupled in the first comparator layout

Parallel metal3 tracks from outa and outb to trunks at the cell edge gave
25 fF between the two nodes, and the extracted decision time was 1.85 µs
against 1.34 µs on the schematic. A floorplan on one axis with local trunks
brought the coupling to 4.1 fF.

## The step at ss −40 °C slowed to 1.80 µs with the new comparator

On the repaired circuit the step from 1.8 to 1.40 V asserted after 1.80 µs
at ss_cold (schematic), with 0.2 to 0.3 µs more expected from extraction.
Loads of half the area at the same W/L (W = 1.25 and 1.335 µm, L = 5 µm)
gave 1.38 µs with the hysteresis unchanged (34.4 against 36 mV at ss_cold).
A fourth tail unit gave 1.48 µs but raised the hysteresis by 6 mV and the
current by 0.2 µA. The body of the pair on the tail node instead of VDD gave
3.15 µs and was not kept.
## Trim units on the substrate slowed the assertion at ss −40 °C

With the 31 switched units grown to W 5.73, L 66.9 µm and their body on VSS,
the step from 1.8 to 1.40 V asserted after 2.57 µs at ss_cold, against
1.94 µs before (schematic, step bench). Each large unit adds about 40 fF of
poly-to-substrate capacitance at the top of the string, and after the step
those nodes discharge slowly through the segments, so vdiv lags VDD. The
trim units now sit in an n-well tied to VDD by its n-tap ring, so this
capacitance follows the supply: 1.84 µs at ss_cold and 1.25 µs at tt on the
schematic, 1.96 and 1.33 µs with the extracted divider.

## First trim unit length missed trim_span

The trim unit's length was first set from the resistor model alone, at
66.4 µm for a step of 0.7765 %. The span was then 11.95 % at tt, because the
on-resistance of the switches shortens both ends of the range. L = 66.9 µm
gives a span of 12.05 % and a mean step of 0.778 % (divider bench, tt,
schematic). W 5.73, L 65 is not the same resistance as W 1.41, L 16 in the
kit's model (22.94 against 23.68 kΩ), because of the head resistance and
the width offset.


## Bias mirror split into halves in the first reference layout

The first layout of the reference drew MP1, MP2 and MP5 (pfet_01v8_lvt
W = 2, L = 1 µm) each as two devices of W = 1 µm for a common-centroid row.
LVS merges them, but the kit's models bin by the width of a finger, so the
extracted diode needed 20 mV less VSG than the schematic's, and every single
W = 2 µm copy in the comparator carried less current: on the extracted core
the step to 1.40 V at ss −40 °C took 2.54 µs (2.09 µs with only the
reference extracted, 1.38 µs on the schematic). The three devices are now
single fingers of W = 2 µm side by side, and MNC4 (one finger of W = 8 µm in
the schematic, drawn as two of 4 µm) was redrawn the same way. The step
then takes 1.92 µs at ss_cold on the extracted core. Every device of the
drawn cells now has the schematic's finger width.

## Start-up and dips slower on the extracted reference

With the reference extracted, the startup row reads 1.354 V at ss_cold
(1.18 V on the schematic): on the 100 µs ramp the loop starts only near
1.3 V, and until then vref follows the comparator's tail through the gate
capacitance of the pair. The 10 ns dip to 0.7 V at ss_cold asserts after
4.9 µs (0.92 µs with the schematic reference and an earlier comparator).
The extracted reference adds about 15 fF between `ready_n` and each of rd
and rn, and 60 fF from nb to VSS; which of its capacitances sets these
delays was not isolated (removing the 23 fF from vref to VDD, or those on
nb, moved the step at ss_cold by less than 0.06 µs on the first extracted
reference). Not fixed then; the startup row was met later (see "vref lifted
with VDD before the loop starts") and the dips were sped up (see "ready_n
beside rd and rn in the reference layout").

## vref lifted with VDD before the loop starts

Until the loop starts, nothing pulls vref down, and the gate capacitance of
the comparator's pair to its n-well carries vref up to about 0.9 VDD. On the
100 µs ramp at ss −40 °C the extracted loop starts near 1.25 V, and the
follower sink then needs about 5 µs to bring vref from 1.05 V to 0.14 V, so
the startup row read 1.354 V. MS9, a switch like MS5 and MS8 on the
start-up node, now drains vref during the kick. The startup bench also read
the fast ramp too coarsely: at steps of 1 µs it placed the settling 20 to
60 mV of VDD late, and the figure moved with the step (1.283, 1.292, 1.317
and 1.286 V at 0.05, 0.2, 0.5 and 1 µs on the same netlist). The bench now
runs the 100 µs ramp alone at 50 ns steps. With both changes the startup row
reads 1.24, 1.283 and 0.69 V at tt, ss_cold and ff_hot on the extracted
reference (`signoff sim signoff/models.toml startup --samples 0`,
2026-12-25); at 0.1 µs steps without MS9 the same ramp at ss_cold read
1.339 V.

## The filter's time constant was 0.34 µs, not 250 ns

The deglitch's block bench, which times filt to 1/e of its swing after
cs_out falls, gives 0.337, 0.429 and 0.256 µs at tt, ss_cold and ff_hot on
the schematic, and 0.353, 0.448 and 0.270 µs with the cell extracted. RF
(res_xhigh_po W 0.35, L 88) measures 649 kΩ in the tt model at 27 °C (DC
operating point), not the 503 kΩ of 2 kΩ per square that its sizing
assumed, and with CF and the Schmitt inputs filt carries about 0.52 pF. At
ss_cold the model already exceeds the 380 ns that the plan allows in
silicon, before the 17 % rise of res_xhigh_po at −40 °C that the model
leaves out. The step row still held at ss_cold, at 1.963 µs with both cells
extracted; with that rise, taking the discharge of filt to the Schmitt trip
as RC, it would have needed about 2.05 µs (an estimate, not a run). RF is now
L = 70 µm (segments of L 34.245 in the layout, extracted at L 70.0), and the
deglitch bench gives 0.215 to 0.356 µs over the corners with the cell
extracted (`signoff run signoff/analog.toml`, 2026-12-25).

## ready_n beside rd and rn in the reference layout

In the pair channel of the reference, ready_n ran on the metal3 track
between rd (the gate of the ready mirror) and rn (its sources) for about
110 µm, with 15 fF to each. While the pull-up of 6.6 MΩ lifts ready_n,
that coupling moves the mirror's gate with it, so ready_n stalled near
0.45 V in a dip to 0.7 V at ss −40 °C, the clamp stayed weak, and the dip
asserted only after the comparator, 7.24 µs after the fall began. Removing
the two capacitors from the extracted netlist gave 2.40 µs in a debug run;
a clamp four times wider without that change gave 6.56 µs. ready_n now
runs on the slot beside VSS and VDD on the slot between rd and rn, leaving
4.8 and 6.7 fF. The dip row then reads 3.06 µs at ss_cold (1.84 µs for the
10 ns fall) and 2.10 µs at tt, on the sag held at 1.4 V after a 1 µs fall
(`signoff sim signoff/models.toml dip step --samples 0`, every cell
extracted, 2026-12-25). The held sags at ss_cold, 2.30 to 2.75 µs from the
start of the fall, now set the row; they wait for the comparator at a low
supply. The row stays open.

## An overflow in the operating point at ff_hot

With the deglitch cell extracted, the trim bench failed for the first
mismatch seed at ff_hot: ngspice printed "2.3557e+190 out of range for ^"
in the body of one pull-up segment during the gmin stepping of the
operating point at t = 0, then finished the run. The body of res_xhigh_po
has a voltage coefficient under a square root, and a wild Newton step puts
hundreds of volts across a segment. The bench counts any error line of
ngspice as a failed run, so the die gave no figure. The whole-monitor
configurations now set `rshunt=1e12` (1 TΩ from every node to ground),
with which the same deck runs clean; it moves the trimmed falling threshold
at tt by 0.56 mV (1.5445 to 1.5451 V, `signoff sim signoff/models.toml trim
--corner tt --samples 0`), about the size of the search's own step.

## The latch was read before it snapped at ff 85 °C

With vref at 0.42 V and the loads first drawn near IC 20, the cross device
sat in triode at a trip, and outa crept from 0.25 to 0.4 V before the latch
snapped. A common-source device of high gain read that creep as a decision,
and the input hysteresis at ff_hot fell to 5.6 to 5.9 mV (window 6.2 to
12.7 mV). The loads now run at IC 16 to 17 (two W 2.9 L 11 devices in
series), so the cross device stays saturated up to the flip.

## A common-source device copied from the loads was too slow

A common-source device at the loads' current density (the same L, N times
the width) turned on only once outa reached the loads' on level, which
doubled the comparator's answer to the overdrive step (0.97 to 1.1 µs at
ss_cold, block bench). MCS is now W 6 L 1, which sinks 30 to 50 µA with outa
high at 1.40 V against the 3.9 µA that the filter needs, and under 0.5 nA in
the good state.

## Wiring of outa and outb slowed the extracted comparator

The first drawing of the larger loads put 26 fF of wire on each of outa and
outb and 8 fF between them. During the overdrive step the loads are in weak
inversion, so this wiring set the slew, and the extracted answer grew by 75
to 80 ns, to 550 ns at ss_cold with eight tail units. The loads now have one
gate contact each, on the channel side (about 6 ns back), and the tail has
ten units: 480 ns at ss_cold, extracted.

## Tcl integer division placed the load risers off their strips

`L 11` in the comparator's layout script made `11 / 2` evaluate to 5, so the
risers of the load devices landed beside their strips and LVS failed. Lengths
that are halved are now written as reals (11.0).

## The pair's capacitance moved vdiv ahead of VDD

With the raised ratio the divider's tap resistance is about 0.6 MΩ, and the
string alone lagged a supply step by 0.25 µs. The comparator pair's gate
capacitance does not load vdiv to ground: through the n-well and the tail it
couples vdiv to VDD, so with the pair alone vdiv moved 2.4 times its final
change within the step. A capacitive divider of MIM capacitors in the ratio
of the legs (359 fF from VDD to vdiv, 981 fF from vdiv to VSS) now swamps
both, and vdiv covers 63 % of a step in 4 to 6 ns at the four extreme codes.
The compensation is exact at code 00000 only, and after the power-up ramp its
residual at the extreme codes decays over about 1.6 µs, so the step bench
waits 14 µs before its step.

## The divider step bench ran for eight minutes

A 2 ns maximum time step over 25 µs with four divider strings took 7 min 50 s
a corner. The bench now uses a 10 ns maximum step and a shorter timeline,
about one minute a corner.

## MIM capacitors too close to the vdiv via stack

The first placement of the compensation capacitors broke capm.11 (1.34 µm
from a MIM to unrelated metal3). They now sit 13.5 µm above the heads of the
vdiv units.

## RST_N rose with VDD at ss −40 °C even with a low-VT pull-down

With one kit inverter as the only load, a low-VT pull-down M9 (nfet_01v8_lvt)
gated by the Schmitt trigger's output still let RST_N reach 0.54 of VDD at
0.4 V on a 1 µs ramp at ss −40 °C. The Schmitt output itself lags VDD there
(0.57 to 0.86 of VDD at 0.4 V), and below about 0.5 V no device conducts the
few nA that the ramp couples onto RST_N. A separate gate node with a 200 fF
MIM and a W 8 L 1 pull-down still reached 0.50. RST_N now has a 30 fF MIM to
VSS inside the cell, which sets the capacitive ratio below the devices' reach,
and M9 (W 1 L 0.5) takes over from about 0.4 V at tt and 0.6 V at ss −40 °C.
The highest RST_N / VDD from 0.4 V is 0.09 at ss_cold on the extracted cell.

## The low-supply bench divided by zero at t = 0

RST_N / VDD is undefined at the first time point, where both are 0 V, and the
measure failed. The ratio now adds 1 nV to VDD.

## Mismatch draws reshuffled by the new divider devices

On the schematic, seed 8 of the ten-seed trim-step row gave 0.800 to 0.807 %
after the compensation MIMs and the pair devices of the bench were added,
because ngspice draws the mismatch of every device in netlist order. The trim
units and switches are unchanged, removing the added devices restored the
old draws, and the extracted divider, on which the row runs, passes every
seed at every corner (0.783 to 0.799 %).

## Stacked stages sunk from nb stayed low after a supply step

The first version of the raised reference sank the followers of the second
and third stage from nb, the loop's own node. A 10 ns step of VDD from 1.8 to
1.40 V dips nb for about a microsecond, and stage one cancels that dip
because its diode is the same MN1, but the stacked stages do not, so vref
stayed off for about 1 µs. The upper stages now sink from a node of their
own, ns, fed from pbias.

## Long output followers carried the kick into their gate

Output followers of L 3 to 8 µm coupled the step's kick on vref into their
gate node through their gate capacitance. They are now L 1, and a hold
capacitor MN18 sits on their gate node nb3. A hold capacitor of 0.3 pF or
more slowed the power-up so far that vref sat below 0.27 of VDD while
ready_n was already low; 0.21 pF is clean.

## The cascode bias ncas recovered over microseconds

After the step ncas dipped and pulled the output cascode node down for
several microseconds. ncas now has a capacitor MN19 and twice its current
(46 nA from MPB at W 0.84), so that it also comes up with the loop; with
21 nA, vref reached 2 % of its settled value only at 1.34 V at ss_cold,
extracted.

## 20 fF from pbias to VSS slowed the extracted recovery sevenfold

The first layout of the raised reference put 10 to 20 fF of wire between
pbias and VSS, and pbias lagged the step: vref came back within 5 mV only
after 0.6 to 0.9 µs against 0.12 µs on the schematic. The figure has a cliff,
17.7 fF gave 0.12 µs and 20 fF 0.42 µs, because the slow error sits at the
5 mV edge. pbias, pcas and VDD now run side by side with VSS as a separator,
the pbias capacitor MP10 goes to VDD, and each series feed pair is drawn side
by side. Extracted recovery is 0.13 to 0.17 µs.

## Feeds of L 6 µm were slow after the step

The feeds of the stacked stages were first L 6 µm for matching, and their
inner node recovered slowly after the step. They are L 3 µm, which raises
the spread of vref over seeds from 5.5 to 7.9 mV (σ, tt); only the untrimmed
rows see it.

## Finger count changed the bin of the model

A schematic device must have the drawn number of fingers: MP8 at nf 1
against two drawn fingers moved vref by 6 mV, and one W 8 sink against two
drawn W 4 units moved it by 4 mV, because the kit's models are binned by the
finger width.

## False solutions of the ready_n pull-up within a transient

Once every bench checked its saved nodes against the rails, three of 30
seeds of the trim bench at tt, −40 °C failed: within one time step of 2.5 ns
on the power-up ramp (VDD 0.9 to 1.23 V), ready_n jumped from VDD to about
−1 V and the inner nodes of the res_xhigh_po pull-up to 1 to 2 kV. The kit's
body resistance of res_xhigh_po falls with the voltage across it and turns
negative at some hundreds of volts, and Newton had landed on that branch.
The same test on the previous reference and comparator failed one seed of 30,
so the jump is a property of the pull-up, which earlier benches did not see.
Starting from an operating point instead (no uic) failed four seeds of 30,
Gear integration five and reltol 1e-4 two. The command benches now run a deck
again with its largest time step at a tenth, then a fortieth, of its print
step when a node leaves the rails, and note the first attempt; all 30 seeds
then passed on the first repeat.

## Hysteresis lost at ff 85 °C to the pair's drain headroom

With the loads at IC 16 the monitor's hysteresis was 39.0 mV at tt but
25.0 mV at ff_hot (trim bench, schematics). The comparator's own bench hid
it, because it biased pbias from an ideal 200 nA and ran at the corner's
supply, while in the monitor the comparator trips near VDD = 1.54 V with the
reference's loop current (230 nA at tt, 170 nA at ss_cold, 287 nA at ff_hot).
The high side of the latch sat at 0.72 V, only 0.28 V under the tail, so the
pair device on that side ran short of drain voltage and both trips came
early: 0.2 V more drain headroom from an ideal level shift gave 9.1 mV of
input hysteresis at ff_hot where the design had 6.3 mV, and 0.1 V less gave
1.7 mV. A stronger pull-up or a narrower common-source device reached only
7.0 to 7.6 mV and slowed the assertion. The loads now run at IC 8 with the
same 64 µm² (W 4.1 and 4.265, two L 7.75 in series), the high side sits at
0.60 V, and the monitor's hysteresis is 38.0, 36.6 and 35.3 mV at tt,
ss_cold and ff_hot on the schematics. The comparator's bench now biases it
from the reference cell, loads it with the deglitch cell and takes the trips
at 1.54 V.

## Larger loads slowed the comparator

Loads of 1.3 times the area at IC 8 slowed the comparator's answer to the
overdrive step from 394 to 555 ns at ss_cold, so the loads stay at 64 µm².

## Decks run by hand disagreed with the sign-off runs

A comparator deck run by hand gave 7.55 mV of input hysteresis where the
sign-off run of the same deck gave 6.26 mV, and a false transient solution
reproduced only under the sign-off command. The sign-off command starts
ngspice with its own start-up file (`set ngbehavior=hsa` among others, from
`SPICE_USERINIT_DIR`). Decks are now run by hand with that file.

## The same false solution aborted a run on a vanishing time step

In a sign-off run of the models configuration, seed 7 of ss at 85 °C printed
no threshold: on the way back up at 1.60 V, ready_n had reached 309 kV and
ngspice gave up with a time step of 6e-19 s, so the run failed before the
rail check could see it. CI's run of the same commit also failed the spec
check of that configuration; its log does not name the row. A deck that
aborts on a vanishing time step now takes the same repeats with smaller
steps as one that leaves the rails. The same deck with its largest step at a
tenth of the print step ran through with every node inside the rails.

## The ready replica stayed on at 0.7 V

With the raised reference, the extracted dip to 0.7 V took 3.29 µs to assert
at ss_cold (10 ns fall) and 3.78 µs with a 1 µs fall, against 1.33 and
1.95 µs on the schematics. At 0.7 V and −40 °C the bias loop keeps running
and vref falls to about 0.21 V, so the replica's input device sees more
gate drive than at 1.8 V and keeps conducting, while the comparator is
already dead because its loads have no headroom. rd then discharges over
3.5 µs through the wide mirror's gates and the wiring of the old track, and
ready_n rises through its 6.6 MΩ at about 0.2 V/µs. The replica input MP6
is now at the pair's density (W 3.2 for ten tail units, where it was
W 10.7), the ready mirror is W 0.5 L 1 so that rd holds less charge, and a
steering device MP11 on the replica's tail sends its current into ready_n
once pbias falls below vref, which happens only when the supply is too low
for the comparator. The detector sits at the right end of the reference
layout with rd and ready_n on short lines. The extracted dips at ss_cold now
assert after 1.01 µs (10 ns fall) and 1.47 µs (1 µs fall), and the sag to
0.9 V after 1.29 µs. What remains is the sag to 1.4 V, which passes
through the comparator: 2.02 µs at ss_cold. During its 1 µs fall vref sags
by 17 mV, because the pair's gate capacitance to the falling tail draws
about 0.3 µA from output followers that run at 353 nA, and the latch then
needs about 0.8 µs after the crossing. Raising the follower current would
lower vref by about 20 mV and cost 0.35 µA, so it was not done here.

## RST_N released for 0.18 µs during power-up

With the faster ready detector, the extracted monitor at tt released RST_N
for 0.18 µs at VDD = 1.09 V on the 100 µs ramp (hold_slow −486 mV). The
start-up kick drained vref to VSS through MS9, so vref climbed back through
vdiv after the kick, and for about 0.4 µs the comparator read the supply as
good. The detector, whose mirror is now a quarter of the gate area, let
ready_n fall within that window and the clamp released filt. MS9 now drains
vref through a standard-VT diode MS10, which holds vref near one VGS above
VSS during the kick, above vdiv, so vref settles from above. On the
extracted netlist edited the same way, hold_slow became 69.7, 79.5 and
62.6 mV at tt, ss_cold and ff_hot and the startup row at ss_cold 1.206 V;
a low-VT diode gave the same figures within 0.2 mV.

## A block bench solved a false operating point at VDD = 0

With the new reference in its bias, the comparator's block bench at tt
started from an operating point with cs_out at −0.90 V while every source
was at 0 V, and the rail check failed the run. The block benches ramp their
supply from 0 V, so their transients now start with uic, as the
whole-monitor benches do.
