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
