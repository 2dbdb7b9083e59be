# monrail

monrail is a power-on reset and brown-out detector, hard IP for the 1.8 V core
domain of a SKY130 microcontroller. It runs from the supply that it watches,
VDD, and holds the active-low reset RST_N asserted while VDD is below a
trimmed falling threshold of 1.54 V, with 20 to 50 mV of hysteresis on
1 mV/µs ramps. Every block is transistors on the SKY130 PDK (sky130A), from
0 V of supply up, and every block fails towards reset.

## Block diagram

```
 VDD ──┬──────────────┬─────────────────────────────────────────────────┐
  ┌────┴─────┐   ┌────┴───────┐ cs_out ┌──────────┐ filt ┌──────────┐   │
  │ divider  │   │ comparator ├───────>│ deglitch ├─────>│ output   ├───┴─> RST_N
  │ xhigh_po ├──>│ PMOS pair  │  vdiv  │ R, C and │      │ Schmitt  │
  │ + trim   │   │ + CS stage │        │ clamp    │      │ + driver │
  └────┬─────┘   └────┬───────┘        └────┬─────┘      └──────────┘
  TRIM[4:0]           │ vref, pbias         │ ready_n
                 ┌────┴─────────────────────┴──┐
                 │ reference: beta-multiplier  │
                 │ bias, start-up, three ΔVT   │
                 │ stages, ready detector      │
                 └─────────────────────────────┘
```

## Results

The figures below come from `signoff run signoff/models.toml` (`make
corners`, out folder build/signoff/models) and `signoff run
signoff/analog.toml` (out folder build/signoff/analog), both run on
2026-12-26 with every cell extracted from its layout (capacitance only).
Corners: tt (1.8 V, 27 °C), ss_cold (1.65 V, −40 °C, high R and C), ff_hot
(1.98 V, 85 °C, low R and C). Rows with mismatch give the range over their
seeds; the others are the nominal die. The limits of the locked rows are the
specification's; rows marked "project" are the design review's own. The
sign-off command labels the rows of the plain decks (function, supply
current, startup) "on the schematic", but those decks also run the netlists
extracted from the layouts. The datasheet, `doc/datasheet.md`, gives every
row with its minimum, typical and maximum, and the curves.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| vth_fall_trimmed, code of 27 °C, −40/27/85 °C, 10 seeds | 1.49 to 1.59 V | 1.529 to 1.552 | 1.529 to 1.554 | 1.529 to 1.557 | met |
| hysteresis, trimmed code, 1 mV/µs ramps | 20 to 50 mV | 40.0 | 38.0 | 36.9 | met |
| untrimmed (stretch), code 00000, 10 seeds, 3 temperatures | 1.4168 to 1.6632 V | 1.485 to 1.606 | 1.515 to 1.639 | 1.452 to 1.573 | met |
| trim_step | ≤ 0.8 % | 0.781 | 0.786 | 0.781 | met |
| trim_span | ≥ 12 % | 12.06 | 12.06 | 12.06 | met |
| function_typ, falling threshold at code 00000 | 1.380 to 1.725 V | 1.552 | | | met |
| function | 1.380 to 1.725 V | 1.552 | 1.582 | 1.529 | met |
| supply_current | ≤ 8 µA | 4.59 | | | met |
| supply_current_low (stretch) | ≤ 4 µA | 4.59 | | | missed |
| noise_immunity, RST_N − VDD/2 | ≥ 0 V | 0.803 | 0.821 | 0.800 | met |
| assert_time, step 1.8 to 1.40 V | ≤ 2 µs | 0.91 | 1.31 | 0.66 | met |
| hold_fast, 1 µs ramp | ≥ 0 mV | 220.0 | 229.7 | 209.7 | met |
| hold_slow, 100 µs ramp | ≥ 0 mV | 69.7 | 79.7 | 62.6 | met |
| startup, vref within 2 % | ≤ 1.35 V | 1.111 | 1.211 | 1.077 | met |
| model_agreement, model against transistors | ≤ 8 mV | 0.51 | 0.01 | 0.52 | met |
| low_supply (project), highest RST_N / VDD from 0.4 V to the release, one inverter as load | ≤ 0.2 | 0.101 | 0.086 | 0.020 | met |
| dip_assert (project) | ≤ 2 µs | 1.64 | 2.02 | 1.40 | open |
| dip_hold (project) | ≥ 0 mV | 47.3 | 52.5 | 42.6 | met |
| hysteresis_seeds (project), 10 seeds at −40 and 85 °C | 20 to 50 mV | 32.5 to 44.0 | | | met |
| hysteresis_crossings (project), −40 and 85 °C | 20 to 50 mV | | 38.0, 41.3 | 37.4, 36.9 | met |
| vth_fall_crossings (project), −40 and 85 °C | 1.49 to 1.59 V | | 1.532, 1.540 | 1.538, 1.553 | met |
| trim_step_seeds (project), 10 seeds | ≤ 0.8 % | 0.783 to 0.795 | 0.784 to 0.799 | 0.783 to 0.794 | met |
| model_vref (project), vref of the model bench | 0.40 to 0.44 V | 0.4209 | 0.4286 | 0.4140 | met |

The supply current is 4.59 µA at tt. The comparator's ten tail units
(2.1 µA) are sized for the loads' slew, and the loads' area for the
hysteresis, so the 4 µA stretch is missed, while the 8 µA limit holds.
`dip_assert` misses by 17 ns at ss_cold on the sag held at 1.4 V, the one
case that only the comparator detects; `signoff/pending` gives the cause.

The drawn cells alone pass DRC, LVS and every row of their own:

| row | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| vref, reference alone | 0.40 to 0.44 V | 0.4212 | 0.4288 | 0.4147 |
| vref_line, 1.30 to 1.98 V | ≤ 3 mV/V | 1.40 | 1.33 | 1.79 |
| vref_recovery, 10 ns step 1.8 to 1.40 V, back within 5 mV | ≤ 0.2 µs | 0.121 | 0.133 | 0.115 |
| input_hysteresis, comparator alone | 6.2 to 12.7 mV | 10.01 | 9.87 | 8.78 |
| input_hysteresis_seeds, ten seeds at −40 and 85 °C | 5.4 to 13.5 mV | 5.93 to 10.74 | | |
| divider_step, divider alone | ≤ 0.8 % | 0.781 | 0.785 | 0.780 |
| divider_span, divider alone | ≥ 12 % | 12.05 | 12.05 | 12.05 |
| divider_pole, tap after a supply step | ≤ 0.1 µs | 0.0056 | 0.0058 | 0.0055 |
| filter_tau, deglitch alone | 0.19 to 0.47 µs | 0.281 | 0.356 | 0.215 |
| schmitt_fall, output alone, fraction of VDD | 0.36 to 0.45 | 0.386 | 0.388 | 0.378 |
| schmitt_rise, output alone, fraction of VDD | 0.50 to 0.70 | 0.587 | 0.617 | 0.551 |
| low_supply_output, output alone, one inverter as load | ≤ 0.2 | 0.103 | 0.089 | 0.004 |

Four faults are planted in copies of the project, each a patch of the
schematic and the layout script alike: the reference's output followers
drawn at W = 7.2 µm for 2.7 µm (caught by the analog row `vref` and by
`model_vref`), the trim pins wired in reverse order (`trim_step`), the gate
of the start-up kick MS5 on VSS (`startup`), and vref routed beside cs_out
for 100 µm, which no longer leaves the input hysteresis window at
vref = 0.42 V and is listed as a miss. The open rows stand in
`signoff/pending`, which CI prints, so `signoff run signoff/models.toml`
ends in SIGNOFF OPEN, which is not a sign-off, and so does `signoff run
signoff/analog.toml`.

## Design

The divider scales VDD by 0.268 to vdiv, which the comparator holds against
vref = 0.42 V from the reference. The comparator's common-source stage drives
the deglitch filter, whose node filt is high only while the supply is good,
and the output block squares filt with a Schmitt trigger and drives RST_N. A
clamp in the deglitch cell holds filt at VSS while `ready_n` is high.

The reference is a beta-multiplier loop (200 nA a unit, 294 kΩ of
res_high_po) with its start-up, and three stacked threshold-difference
stages: each stage is a standard-VT nfet_01v8 diode against low-VT
nfet_01v8_lvt followers, so the three differences add to vref with the
loop's PTAT term. vref is the source of the third stage's followers, which
sets how fast it recovers when the comparator's gates pull on it during a
supply step. While the loop is off, the start-up kick drains vref
through a diode, so vref stays above vdiv until the loop has settled and the
comparator reads the supply as low.

The divider is a res_xhigh_po string whose upper leg holds five
binary-weighted trim segments, shorted by switches whose polarity inverters
are in the cell. MIM capacitors of 359 fF from VDD to vdiv and 981 fF from
vdiv to VSS, in the ratio of the legs, keep the tap's pole under 0.1 µs
against the pair's gate capacitance.

The comparator is a PMOS pair of pfet_01v8_lvt (two W 8, L 8 µm devices a
side, ABBA) on ten tail units of 211 nA, with cross-coupled loads of
nfet_01v8_lvt (diode W 4.1, cross W 4.265, each two L 7.75 µm devices in
series, β = 1.040) drawn as a cross-quad, and a common-source stage of one
nfet_01v8_lvt of W 9 µm against three pbias units. The loads' area (64 µm² a
device) holds the mismatch of the hysteresis. At vref = 0.42 V the input
hysteresis is about 10 mV, 36 to 40 mV at VDD (extracted, in the runs of the
results tables), both taken at the rate of a 1 mV/µs supply ramp. About half
of that is the comparator's decision time near its trip points, where the
loop gain of the cross-coupled loads is close to one. The hysteresis is
therefore smaller on slower ramps, and between held supply levels it is
below 20 mV at tt and ss_cold.

`ready_n` is pulled up by an always-on res_xhigh_po resistor of 6.6 MΩ in
the deglitch cell and pulled down by a current comparator in the reference:
a replica of one comparator tail unit in series with one input device of
the pair at the pair's current density, less a quarter of a loop unit, is
mirrored 8:1 onto `ready_n`. `ready_n` therefore rises, and reset is held,
wherever the comparator's input pair has lost most of its current, and while
the bias loop is off. A steering device beside the replica's input sends the
replica's current into `ready_n` once pbias falls below vref, which happens
only when VDD is too low for the comparator's loads.

The deglitch filter is a res_xhigh_po resistor RF into a MIM capacitor, with
τ from 0.215 to 0.356 µs over the corners (extracted cell alone, row
filter_tau of the analog run), so a supply glitch must last a good part of τ
before filt crosses the Schmitt trigger's level.

The output block is a six-transistor Schmitt trigger (falling trip near 0.39
VDD, rising near 0.59 VDD, extracted, rows schmitt_fall and schmitt_rise of
the analog run) and an inverter that drives RST_N, with a low-VT pull-down
whose gate is the Schmitt's output and 30 fF of MIM from RST_N to VSS, so
that RST_N stays under 0.2 of VDD from VDD = 0.4 V with one kit inverter as
its only load.

The PMOS devices that carry headroom (bias mirror, comparator tail, pair and
common-source load) are pfet_01v8_lvt at L ≥ 1 µm. pbias is the gate of a
diode-connected pfet_01v8_lvt of W = 2, L = 1 µm at the 200 nA unit current,
and every pbias copy in the comparator is that same device.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | monitored 1.8 V core supply, 1.65 to 1.98 V in operation |
| VSS | ground | core ground |
| TRIM4..TRIM0 | input, static | trim code, two's complement, 00000 at power-up |
| RST_N | output | reset, active low, push-pull, low from VDD = 0.9 V up to the threshold |

The trim code c from −16 to +15 sets the falling threshold to
Vth0 · (1 + (c + ½) · 0.778 %), where Vth0 is the die's own centre threshold.
Production picks the code at 27 °C whose falling threshold on a 1 mV/µs ramp
lies nearest 1.54 V.

## Integration rule

TRIM must come from fuses, or from latches loaded from non-volatile storage by
hardware that does not depend on RST_N, and it must be valid from
VDD = 0.9 V. A register that RST_N clears, or one cleared at a cold start,
is not allowed: it holds 00000 whenever the reset acts, so a die whose
untrimmed release lies above the supply never boots, and a trimmed die cycles
between its two thresholds during a sag.

## Use

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice, xschem,
Magic, OpenVAF, KLayout's Python module (for `make pictures` only), Python 3
with NumPy, matplotlib and pytest, and the sign-off command `signoff`, which
judges every row of the specification, runs DRC, LVS and extraction of the
drawn cells, and plants the four faults. Only a last line
of SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that
every failure stands in `signoff/pending`. `.ci/run` on a fresh clone with
an empty HOME took 33 minutes on 8 cores (commit 1c98995, 2026-12-26), where
the previous revision, whose startup bench simulated two monitors in each
transient, took 48 minutes.

On a fresh machine:

```
bash .ci/run      # installs make, pip, pytest, NumPy and matplotlib where missing, then runs make check
make typ          # the whole monitor on transistors at the typical corner
```

| command | what it does |
|---|---|
| `make netlist` | netlists the five leaf schematics with xschem into build/netlist |
| `make size` | W, L, inversion coefficient and intended current of every analog transistor |
| `make typ` | every bench once at the typical corner, without mismatch; it fails while a row at tt is missed |
| `make corners` | `signoff run signoff/models.toml`: every row at every corner, with the mismatch seeds |
| `make mc` | the trim bench over 100 fixed seeds at tt (`MC_SAMPLES` sets the count), at −40, 27 and 85 °C, with a summary of the misses (outside CI) |
| `make trim` | the 27 °C production trim at each corner, for the nominal die and each mismatch seed |
| `make tau` | step, noise and dip at every corner with the filter resistor scaled by 0.87 and 1.18, the deglitch cell on its scaled schematic and the others extracted (outside CI) |
| `make crossings` | each block's shortest bench at the crossings of the specification's ranges (outside CI) |
| `make layout` | draws the five cells with their Magic scripts and runs DRC |
| `make pictures` | redraws `layout/*.png` from the GDS with KLayout's Python module (`PYTHON_EXE`); `PICTURES` narrows the list |
| `make pex` | LVS and capacitance extraction of the drawn cells into build/extracted |
| `make check` | what CI runs: netlists, layout, unit tests, `signoff run` on both configurations, the pending list |
| `make sweeps` | the curves of the datasheet on the nominal die (`benches/sweeps.toml`, outside CI), with a list of the points that gave no figure |
| `make datasheet` | `doc/datasheet.md` and its plots from the records in build/signoff, running `make corners`, the analog configuration and the sweeps first where their records are missing |
| `make model` | compiles `model/monrail.va` with OpenVAF into build/model/monrail.osdi, then runs the model bench at every corner (row model_agreement) |

`signoff/models.toml` judges the specification's rows on the whole monitor,
with every cell extracted from its layout, and plants the three circuit
faults. `signoff/analog.toml` judges the drawn cells alone: DRC, LVS,
extraction, rows on a bench of each cell alone, and the planted reference
and layout faults.

## Design notes

The leaves are xschem schematics in `cells/`, one block a file, with the
reason for each size beside the device. The divider contains long regular
arrays, so `cells/divider_units.py` types its schematic out. The top,
`spice/monrail.spice`, is hand-written SPICE and carries the estimated wire
loads between the blocks and the coupling of vref and vdiv to VDD. The
specification asks for no digital logic: TRIM is static and its polarity
inverters are transistors in the divider, so there is no RTL and no OpenROAD
flow.

The layouts are Magic Tcl scripts in `layout/`, one a drawn cell, each
opening with its floorplan and matching; `layout/*.png` are pictures of them.
The divider interleaves the five trim segments in a mirror-symmetric column
order with dummy columns, the comparator's pair is ABBA and its loads a
cross-quad, and the reference places the diode and followers of each
threshold-difference stage, and the ready mirror, about common centres,
with the ready detector at its right end on short rd and ready_n lines. The deglitch cell keeps filt and ready_n
at the foot of RF between the capacitor and the pull-up array, away from the
one VDD wire, and the output cell keeps filt on a short metal1 net at its
left edge. The cells measure 140 × 109 µm (reference), 125 × 48 µm
(comparator), 153 × 167 µm (divider), 34 × 81 µm (deglitch) and
17 × 11 µm (output), so the core is larger than the 200 µm by 200 µm that
the plan budgeted once the divider's 31 trim units grew to W = 5.73 µm and
the reference to three stages.

Every analog transistor is sized by the inversion coefficient. `sizing/`
extracts the slope factor and the square specific current of nfet_01v8,
nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the three corners from ngspice,
and `sizing/design.toml` holds the intended current and inversion coefficient
of every device. `python3 sizing/cs.py` solves the common-source cases of
"Fundamentals of Analog & Mixed Signal VLSI Design, Exercise 5" (C. Enz, EPFL),
Table 1 and Problems 1 to 6, which the unit tests check.

The benches are in `benches/`. `divider`, `cycle`, `current` and `startup` are
plain ngspice decks, and `benches/blocks/` holds the block benches of the
drawn cells. `trim`, `step`, `noise`, `powerup` and `dip` are command
benches, because their stimulus depends on the circuit: the step, noise,
powerup and dip runs first repeat the production trim at 27 °C and run at
the code that it picks, and the hold rows take their rising threshold from a
ramp that turns back just below the falling threshold. Each bench prints a
figure only when its precondition held. Every transient starts with every node at 0 V
(uic), and a run in which a saved node leaves −0.5 V to 0.5 V above the
deck's highest source fails as a simulation error that names the node,
because ngspice can settle the body of res_xhigh_po in a false solution at
hundreds of volts. The command benches run such a deck again with smaller
time steps, and note that they did.

`model/monrail.va` is a continuous-time Verilog-A model of the whole
monitor for chip-level simulation, with the pins of the `monrail`
subcircuit. Its parameters (vref and its temperature law, the divider ratio
and trim step, the comparator's trip points, the filter's time constants,
the ready level and the Schmitt levels) are measured on the blocks at each
corner by the bench `model`, which then compares the model's falling
threshold with the transistors' on the same ramp; `doc/model.md` gives its
equations, parameters and accuracy.

The datasheet, `doc/datasheet.md`, is generated by `doc/datasheet.py` from
the sign-off records and states every record that is missing. The design
review of the plan and its cases are in `doc/design_review.rst`,
each design failure met so far is in `doc/failures.md`, and the runs outside
CI are recorded in `doc/crossings.md` and `doc/mismatch.md`.
