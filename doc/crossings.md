# Runs outside CI: filter spread and crossings

## Filter time constant at the ends of its spread

`make tau` runs the step, noise and dip benches at the three corners of the
specification with the deglitch resistor scaled by 0.87 and 1.18, the spread
of res_xhigh_po over temperature that its model hides (design review R8).
The deglitch cell is simulated from its schematic with RF scaled (L = 70 µm
times the factor), and the other four cells are extracted from their layouts.
Run of 2026-12-26 (`make tau JOBS="-j 3"`, out folders build/signoff/tau_0.87
and build/signoff/tau_1.18).

| figure | limit | R × 0.87: tt / ss_cold / ff_hot | R × 1.18: tt / ss_cold / ff_hot |
|---|---|---|---|
| assert_time (µs) | ≤ 2 | 0.88 / 1.23 / 0.62 | 0.93 / 1.33 / 0.68 |
| noise_immunity (V) | ≥ 0 | 0.804 / 0.821 / 0.800 | 0.804 / 0.821 / 0.800 |
| dip_assert (µs, project) | ≤ 2 | 1.60 / 1.95 / 1.37 | 1.65 / 2.04 / 1.40 |
| dip_hold (mV, project) | ≥ 0 | 46.8 / 51.8 / 42.6 | 46.6 / 52.1 / 42.6 |

The step row holds at both scales, with 1.33 µs at ss_cold at × 1.18. The
dip row is met at × 0.87 and missed at × 1.18 (2.04 µs at ss_cold, the sag
held at 1.4 V), as it is at the nominal resistor on the extracted cell, and
it stays in the pending list, so the target exits with an error. The local
ripple of the noise bench at ss_cold is 109 mV, close to the bench's
100 mV precondition, because the n-well under the divider's trim units adds
about 2 pF from VDD to VSS.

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
