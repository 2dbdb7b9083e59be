# monrail

monrail is a power-on reset and brown-out detector, hard IP for the 1.8 V core
domain of a SKY130 microcontroller. It runs from the supply that it watches,
VDD, and holds the active-low reset RST_N asserted while VDD is below a
trimmed falling threshold of 1.54 V, with 20 to 50 mV of hysteresis on the way
up. Every block is transistors on the SKY130 PDK (sky130A), from 0 V of supply
up, and every block fails towards reset.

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
                 │ bias, start-up, ΔVT pair,   │
                 │ replica ready detector      │
                 └─────────────────────────────┘
```

The divider scales VDD to vdiv, which the comparator holds against vref, the
threshold difference of nfet_01v8 and nfet_01v8_lvt. The comparator's
common-source stage drives the deglitch filter, whose node filt is high only
while the supply is good, and the output block squares filt with a Schmitt
trigger and drives RST_N. A clamp in the deglitch cell holds filt at VSS while
`ready_n` is high. `ready_n` is the output of a current comparator in the
reference: a replica of one comparator tail unit in series with one input
device pulls it down, half a mirror unit and a low-VT keeper pull it up, so
`ready_n` rises, and reset is held, wherever the comparator's input pair has
lost half to 70 % of its current. The pull-down is open while the bias loop is off, so
the start-up kick also reads as not ready.

## Results

Every figure below is from `signoff run signoff/models.toml` as CI runs it
from a clean clone, on the circuit of commit 3b01688 (unchanged since; run of
2026-12-25), and every one is a schematic simulation (no layout or model
exists yet). The per-corner ranges of trim_step_seeds are from
`signoff sim signoff/models.toml divider --samples 10` at each corner on the
same circuit. Corners: tt (1.8 V, 27 °C), ss_cold (1.65 V, −40 °C,
high R and C), ff_hot (1.98 V, 85 °C, low R and C). Rows with mismatch give
the range over their seeds; the others are the nominal die. The limits of the
locked rows are the specification's; rows marked "project" are the design
review's own.

| row | limit | tt | ss_cold | ff_hot | status |
|---|---|---|---|---|---|
| vth_fall_trimmed: falling threshold at the 27 °C code, −40/27/85 °C, 10 seeds | 1.49 to 1.59 V | 1.529 to 1.559 V over all 90 runs | | | met |
| hysteresis, trimmed code | 20 to 50 mV | 35.5 | 44.6 | 21.6 | met |
| untrimmed threshold (stretch), 10 seeds, 3 temperatures | 1.4168 to 1.6632 V | 1.454 to 1.645 V over all 90 runs | | | met |
| trim_step | ≤ 0.8 % | 0.782 | 0.786 | 0.781 | met |
| trim_span | ≥ 12 % | 12.07 | 12.07 | 12.07 | met |
| function_typ, falling threshold at code 00000 | 1.380 to 1.725 V | 1.555 | | | met |
| function | 1.380 to 1.725 V | 1.555 | 1.504 | 1.625 | met |
| supply_current (and the 4 µA stretch) | ≤ 8 µA | 2.08 | | | met |
| noise_immunity, RST_N − VDD/2 | ≥ 0 V | 0.787 | 0.798 | 0.770 | met |
| assert_time, step 1.8 to 1.40 V | ≤ 2 µs | 1.29 | 1.94 | 0.84 | met |
| hold_fast, 1 µs ramp | ≥ 0 mV | 222.6 | 211.4 | 224.8 | met |
| hold_slow, 100 µs ramp | ≥ 0 mV | 105.5 | 135.5 | 83.2 | met |
| startup, vref within 2 % | ≤ 1.35 V | 1.516 | 1.500 | 1.526 | open |
| model_agreement | ≤ 8 mV | no model yet | | | open |
| dip_assert (project) | ≤ 2 µs | 2.00 | 5.15 | 1.55 | open |
| dip_hold (project) | ≥ 0 mV | 70.9 | 89.1 | 57.1 | met |
| hysteresis_seeds (project), tt, 10 seeds at −40 and 85 °C | 20 to 50 mV | 12.5 to 76.5 mV | | | open |
| trim_step_seeds (project), 10 seeds | ≤ 0.8 % | 0.790 to 0.842 | 0.791 to 0.836 | 0.789 to 0.844 | open |

The open rows and the parts not built yet are listed in `signoff/pending`,
which CI prints. With those rows listed, `signoff run` ends in SIGNOFF OPEN,
which is not a sign-off.

## Ports

| port | direction | description |
|---|---|---|
| VDD | supply | monitored 1.8 V core supply, 1.65 to 1.98 V in operation |
| VSS | ground | core ground |
| TRIM4..TRIM0 | input, static | trim code, two's complement, 00000 at power-up |
| RST_N | output | reset, active low, push-pull, low from VDD = 0.9 V up to the threshold |

The trim code c from −16 to +15 sets the falling threshold to
Vth0 · (1 + (c + ½) · 0.785 %), where Vth0 is the die's own centre threshold.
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

The project needs the SKY130 PDK under `$PDK_ROOT` (sky130A), ngspice,
xschem, Python 3 with NumPy and pytest, and the sign-off command
`signoff`, which judges every row of the specification. Only a last line of
SIGNOFF PASS from `signoff run` is signed off; SIGNOFF OPEN means that every
failure stands in `signoff/pending`.

On a fresh machine:

```
bash .ci/run      # installs make, pip, pytest and NumPy where missing, then runs make check
make typ          # the whole monitor on transistors at the typical corner
```

| command | what it does |
|---|---|
| `make netlist` | netlists the five leaf schematics with xschem into build/netlist |
| `make size` | W, L, inversion coefficient and intended current of every analog transistor |
| `make typ` | every bench once at the typical corner, without mismatch; it fails while a row at tt is missed, as startup and dip_assert are now |
| `make corners` | `signoff run signoff/models.toml`: every row at every corner, with the mismatch seeds |
| `make mc` | the trim bench over the ten mismatch seeds at the typical corner |
| `make trim` | the 27 °C production trim at each corner, for the nominal die and each mismatch seed |
| `make tau` | step, noise and dip at every corner with the filter resistor scaled by 0.87 and 1.18 (outside CI) |
| `make check` | what CI runs: netlists, unit tests, `signoff run`, the pending list |
| `make layout`, `make pex`, `make model`, `make datasheet` | not built yet; they fail and say so |

## Design notes

The leaves are xschem schematics in `cells/`, one block a file, with the
reason for each size beside the device. The divider and comparator contain
long regular arrays, so short scripts beside them type the schematics out.
The top, `spice/monrail.spice`, is hand-written SPICE and carries the
estimated wire loads between the blocks. The specification asks for no
digital logic: TRIM is static and its polarity inverters are transistors in
the divider, so there is no RTL and no OpenROAD flow.

Every analog transistor is sized by the inversion coefficient. `sizing/`
extracts the slope factor and the square specific current of nfet_01v8,
nfet_01v8_lvt, pfet_01v8 and pfet_01v8_lvt at the three corners from ngspice,
and `sizing/design.toml` holds the intended current and inversion coefficient
of every device. `python3 sizing/cs.py` solves the common-source cases of
"Fundamentals of Analog & Mixed Signal VLSI Design, Exercise 5" (C. Enz, EPFL),
Table 1 and Problems 1 to 6, which the unit tests check.

The benches are in `benches/`. `divider`, `cycle`, `current` and `startup` are
plain ngspice decks. `trim`, `step`, `noise`, `powerup` and `dip` are command
benches, because their stimulus depends on the circuit: the step, noise,
powerup and dip runs first repeat the production trim at 27 °C and run at
the code that it picks, and the hold rows take their rising threshold from a
ramp that turns back just below the falling threshold. Each bench prints a figure only when its precondition held.

The design review of the plan and its cases are in `doc/design_review.rst`,
and each design failure met so far is in `doc/failures.md`.
