# Mismatch run of the trim bench

`make mc MC_SAMPLES=30` ran the trim bench over 30 fixed seeds at the
typical corner, at −40, 27 and 85 °C, with the production trim at 27 °C for
each seed, every cell extracted from its layout. Run of 2026-12-26 (the
command of `make mc` with `-j 6` and its own out folder, copied to
build/signoff/mc), on the circuit of this revision. Everything below the
line is the summary that `benches/mc_summary.py` wrote from that run,
copied unchanged.

Every run printed both thresholds. Every trimmed falling threshold lies
inside 1.49 to 1.59 V (1.5275 to 1.5519 V, within 1.54 V ± 13 mV), and
every hysteresis inside 20 to 50 mV (30.0 to 49.6 mV), so no seed misses.
The margin at the top is small: seeds 13 and 26 reach 48.9 to 49.6 mV at
27 and 85 °C. Over the 30 seeds the hysteresis has a standard deviation of
4.1 to 4.3 mV at each temperature about a mean of 38.0 to 40.6 mV, where
the plan budgeted ±8 mV for 3.5σ of mismatch (σ about 2.3 mV) about 35 mV;
a die at 3.5σ would lie near 25 or 55 mV. The ten-seed row
`hysteresis_seeds` (32.5 to 44.0 mV) does not show this.

Seed 18 at −40 °C, which printed no figure in an earlier record because
ngspice had settled the filter resistor in a false operating point, now
gives a trimmed threshold of 1.5344 V and a hysteresis of 39.0 mV. The
draws of a seed change when a device is added to a cell, so this is not the
same die as in that record. An earlier run of 30 seeds in this revision,
before the diode MS10 was added to the reference, gave 1.5280 to 1.5542 V
and 30.0 to 46.5 mV, with seed 18 at −40 °C at 1.5280 V and 38.8 mV.

---

90 runs (30 seeds at -40 °C, 27 °C, 85 °C), 90 with figures.

| figure | least | greatest | limit |
|---|---|---|---|
| trimmed falling threshold | 1.5275 V | 1.5519 V | 1.49 to 1.59 V |
| hysteresis | 30.0 mV | 49.6 mV | 20 to 50 mV |

0 of 90 runs miss.
