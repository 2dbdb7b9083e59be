# Mismatch run of the trim bench

`make mc MC_SAMPLES=30` ran the trim bench over 30 fixed seeds at the
typical corner, at −40, 27 and 85 °C, with the production trim at 27 °C for
each seed, every cell extracted from its layout. Run of 2026-12-26 (out
folder build/signoff/mc). Everything below the line is the summary that
`benches/mc_summary.py` wrote from that run, copied unchanged.

Every trimmed falling threshold that was measured lies inside 1.49 to
1.59 V (1.5292 to 1.5524 V). The hysteresis misses 20 to 50 mV in 50 of the
89 measured runs, from the mismatch of the comparator's cross-coupled loads
against their ratio (the open project row `hysteresis_seeds`, see the design
review, V4).

Seed 18 at −40 °C printed no figure. Its trimmed thresholds were found, but
the search for the untrimmed threshold (code 00000) saw no assertion on
either ramp. A debug run of that deck, saving the inner nodes, shows filt at
4.9 kV and cs_out at −0.9 V from the operating point at t = 0 on: ngspice
settled the body of RF (res_xhigh_po) in a false solution of the kind that
the design failures describe for the pull-up, and carried it through the
run. It is a failure of the simulation, not a behaviour of the circuit, and
it stays in the record as a miss; the benches do not yet detect such a
solution by themselves.

An earlier run of 100 seeds (2026-12-25, before MS9, the new track of
ready_n, RF at L = 70 µm and the extraction of the deglitch and output
cells) gave 1.5294 to 1.5547 V and 155 of 300 runs outside the hysteresis
window; it is not repeated here.

---

90 runs (30 seeds at -40 °C, 27 °C, 85 °C), 89 with figures.

| figure | least | greatest | limit |
|---|---|---|---|
| trimmed falling threshold | 1.5292 V | 1.5524 V | 1.49 to 1.59 V |
| hysteresis | 10.7 mV | 101.0 mV | 20 to 50 mV |

51 of 90 runs miss.

| seed | temperature | code | threshold | hysteresis | miss |
|---|---|---|---|---|---|
| 4 | -40 °C | 2 | 1.5445 V | 66.0 mV | hysteresis 66.0 mV |
| 4 | 27 °C | 2 | 1.5425 V | 73.5 mV | hysteresis 73.5 mV |
| 4 | 85 °C | 2 | 1.5460 V | 72.5 mV | hysteresis 72.5 mV |
| 5 | -40 °C | 0 | 1.5344 V | 84.1 mV | hysteresis 84.1 mV |
| 5 | 27 °C | 0 | 1.5374 V | 90.5 mV | hysteresis 90.5 mV |
| 5 | 85 °C | 0 | 1.5444 V | 88.4 mV | hysteresis 88.4 mV |
| 6 | -40 °C | -3 | 1.5404 V | 13.5 mV | hysteresis 13.5 mV |
| 6 | 27 °C | -3 | 1.5429 V | 18.0 mV | hysteresis 18.0 mV |
| 6 | 85 °C | -3 | 1.5495 V | 17.0 mV | hysteresis 17.0 mV |
| 8 | -40 °C | -6 | 1.5397 V | 13.3 mV | hysteresis 13.3 mV |
| 8 | 27 °C | -6 | 1.5395 V | 12.8 mV | hysteresis 12.8 mV |
| 8 | 85 °C | -6 | 1.5420 V | 13.5 mV | hysteresis 13.5 mV |
| 9 | -40 °C | -4 | 1.5410 V | 55.0 mV | hysteresis 55.0 mV |
| 9 | 27 °C | -4 | 1.5346 V | 61.9 mV | hysteresis 61.9 mV |
| 9 | 85 °C | -4 | 1.5342 V | 61.9 mV | hysteresis 61.9 mV |
| 10 | -40 °C | -3 | 1.5349 V | 65.0 mV | hysteresis 65.0 mV |
| 10 | 27 °C | -3 | 1.5354 V | 72.0 mV | hysteresis 72.0 mV |
| 10 | 85 °C | -3 | 1.5394 V | 72.4 mV | hysteresis 72.4 mV |
| 11 | -40 °C | -3 | 1.5391 V | 92.5 mV | hysteresis 92.5 mV |
| 11 | 27 °C | -3 | 1.5406 V | 101.0 mV | hysteresis 101.0 mV |
| 11 | 85 °C | -3 | 1.5456 V | 99.6 mV | hysteresis 99.6 mV |
| 12 | -40 °C | -4 | 1.5436 V | 59.9 mV | hysteresis 59.9 mV |
| 12 | 27 °C | -4 | 1.5381 V | 66.0 mV | hysteresis 66.0 mV |
| 12 | 85 °C | -4 | 1.5379 V | 67.0 mV | hysteresis 67.0 mV |
| 14 | 27 °C | -3 | 1.5376 V | 50.5 mV | hysteresis 50.5 mV |
| 15 | -40 °C | -7 | 1.5461 V | 15.8 mV | hysteresis 15.8 mV |
| 15 | 27 °C | -7 | 1.5439 V | 18.0 mV | hysteresis 18.0 mV |
| 15 | 85 °C | -7 | 1.5455 V | 17.9 mV | hysteresis 17.9 mV |
| 17 | -40 °C | -6 | 1.5292 V | 71.9 mV | hysteresis 71.9 mV |
| 17 | 27 °C | -6 | 1.5351 V | 78.1 mV | hysteresis 78.1 mV |
| 17 | 85 °C | -6 | 1.5436 V | 75.4 mV | hysteresis 75.4 mV |
| 18 | -40 °C | 1 |  |  | no figure (measure.MeasureError: RST_N never falls below VDD/2) |
| 19 | -40 °C | -4 | 1.5442 V | 59.2 mV | hysteresis 59.2 mV |
| 19 | 27 °C | -4 | 1.5426 V | 65.5 mV | hysteresis 65.5 mV |
| 19 | 85 °C | -4 | 1.5465 V | 64.0 mV | hysteresis 64.0 mV |
| 23 | 27 °C | 1 | 1.5380 V | 53.2 mV | hysteresis 53.2 mV |
| 23 | 85 °C | 1 | 1.5390 V | 53.5 mV | hysteresis 53.5 mV |
| 24 | 27 °C | -2 | 1.5399 V | 50.5 mV | hysteresis 50.5 mV |
| 24 | 85 °C | -2 | 1.5419 V | 50.0 mV | hysteresis 50.0 mV |
| 25 | -40 °C | 5 | 1.5511 V | 72.5 mV | hysteresis 72.5 mV |
| 25 | 27 °C | 5 | 1.5406 V | 78.5 mV | hysteresis 78.5 mV |
| 25 | 85 °C | 5 | 1.5409 V | 76.2 mV | hysteresis 76.2 mV |
| 27 | -40 °C | -6 | 1.5372 V | 10.8 mV | hysteresis 10.8 mV |
| 27 | 27 °C | -6 | 1.5435 V | 11.3 mV | hysteresis 11.3 mV |
| 27 | 85 °C | -6 | 1.5500 V | 10.7 mV | hysteresis 10.7 mV |
| 28 | -40 °C | -1 | 1.5392 V | 74.5 mV | hysteresis 74.5 mV |
| 28 | 27 °C | -1 | 1.5387 V | 80.6 mV | hysteresis 80.6 mV |
| 28 | 85 °C | -1 | 1.5432 V | 78.3 mV | hysteresis 78.3 mV |
| 29 | -40 °C | -7 | 1.5325 V | 10.8 mV | hysteresis 10.8 mV |
| 29 | 27 °C | -7 | 1.5358 V | 12.3 mV | hysteresis 12.3 mV |
| 29 | 85 °C | -7 | 1.5416 V | 11.8 mV | hysteresis 11.8 mV |
