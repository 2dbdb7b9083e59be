# Runs outside CI: filter spread and crossings

## Filter time constant at the ends of its spread

`make tau` runs the step, noise and dip benches at the three corners of the
specification with the deglitch resistor scaled by 0.87 and 1.18, the spread
of res_xhigh_po over temperature that its model hides (design review R8).
The deglitch cell is simulated from its schematic with RF scaled (L = 70 µm
times the factor), and the other four cells are extracted from their layouts.
Run of 2026-12-26 (`make tau JOBS="-j 2"`, out folders build/signoff/tau_0.87
and build/signoff/tau_1.18).

| figure | limit | R × 0.87: tt / ss_cold / ff_hot | R × 1.18: tt / ss_cold / ff_hot |
|---|---|---|---|
| assert_time (µs) | ≤ 2 | 1.25 / 1.89 / 0.81 | 1.28 / 1.95 / 0.85 |
| noise_immunity (V) | ≥ 0 | 0.802 / 0.816 / 0.797 | 0.802 / 0.816 / 0.797 |
| dip_assert (µs, project) | ≤ 2 | 2.08 / 2.89 / 1.68 | 2.10 / 2.94 / 1.70 |
| dip_hold (mV, project) | ≥ 0 | 44.5 / 54.9 / 38.0 | 44.6 / 55.0 / 37.7 |

The step row holds at both scales, at ss_cold with 1.95 µs against 2 µs
with the resistor at × 1.18. The dip row is missed at both scales as it is
unscaled, and stays in the pending list, so the target exits with an error.
The local ripple of the noise bench at ss_cold is 111 mV, close to the
bench's 100 mV precondition, because the n-well under the divider's trim
units adds about 2 pF from VDD to VSS. An earlier run (2026-12-25, RF at
L = 88 µm) gave 2.00 µs for the step at ss_cold at × 1.18.

## Crossings of process, temperature, supply and passives

`make crossings` runs each block's shortest bench, and the function and step
benches of the whole monitor, at two crossings that the specification's
three corners leave out: ss at −40 °C and 1.65 V with the resistors and
capacitors low, and ff at 85 °C at the lowest supply, 1.65 V, with the
resistors and capacitors high. Every cell is on its schematic here. Run of
2026-12-26 (`signoff run benches/crossings.toml -j 3`, out folder
build/signoff/crossings).

| figure | limit | ss_cold_rc_low | ff_hot_low_supply |
|---|---|---|---|
| vref of the reference alone (V) | 0.40 to 0.44 | 0.4346 | 0.4063 |
| vref line sensitivity (mV/V) | ≤ 3 | 1.30 | 2.07 |
| vref recovery after the step to 1.40 V (µs) | ≤ 0.2 | 0.082 | 0.125 |
| input hysteresis of the comparator alone (mV) | 6.2 to 12.7 | 9.32 | 9.45 |
| largest trim step (%) | ≤ 0.8 | 0.785 | 0.781 |
| trim span (%) | ≥ 12 | 12.01 | 12.07 |
| function, falling threshold at code 00000 (V) | 1.380 to 1.725 | 1.605 | 1.499 |
| assert_time (µs) | ≤ 2 | 0.76 | 0.82 |
| RST_N / VDD of the output block at VDD = 0.9 V with filt low | ≤ 0.2 | 3.1e-9 | 8.3e-9 |
| highest RST_N / VDD of the output block from VDD = 0.4 V, one kit inverter as its load | ≤ 0.2 | 0.075 | 0.002 |

Every crossing holds, and the run ends in SIGNOFF PASS. The crossings of
the hysteresis and of the trimmed falling threshold (ss at 85 °C, ff at
−40 °C) are rows of `signoff/models.toml`, on the extracted core.
