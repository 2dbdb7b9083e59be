# Mismatch run of the trim bench

`make mc` ran the trim bench over 100 fixed seeds at the typical corner, at
−40, 27 and 85 °C, with the production trim at 27 °C for each seed. The
reference, comparator and divider are extracted from their layouts and the
deglitch and output cells are schematic. Run of 2026-12-25 on the circuit of
the commit that added the layouts. Everything below the line is the summary
that `benches/mc_summary.py` wrote from that run, copied unchanged.

Every trimmed falling threshold lies inside 1.49 to 1.59 V. The hysteresis
misses 20 to 50 mV in 155 of the 300 runs, from the mismatch of the
comparator's cross-coupled loads against their ratio (the open project row
`hysteresis_seeds`, see the design review, V4).

---

300 runs (100 seeds at -40 °C, 27 °C, 85 °C), 300 with figures.

| figure | least | greatest | limit |
|---|---|---|---|
| trimmed falling threshold | 1.5294 V | 1.5547 V | 1.49 to 1.59 V |
| hysteresis | 8.6 mV | 111.0 mV | 20 to 50 mV |

155 of 300 runs miss.

| seed | temperature | code | threshold | hysteresis | miss |
|---|---|---|---|---|---|
| 2 | -40 °C | -4 | 1.5403 V | 102.0 mV | hysteresis 102.0 mV |
| 2 | 27 °C | -4 | 1.5378 V | 111.0 mV | hysteresis 111.0 mV |
| 2 | 85 °C | -4 | 1.5415 V | 108.5 mV | hysteresis 108.5 mV |
| 3 | -40 °C | -3 | 1.5379 V | 15.1 mV | hysteresis 15.1 mV |
| 3 | 27 °C | -3 | 1.5353 V | 16.8 mV | hysteresis 16.8 mV |
| 3 | 85 °C | -3 | 1.5380 V | 16.4 mV | hysteresis 16.4 mV |
| 4 | 27 °C | -2 | 1.5443 V | 53.1 mV | hysteresis 53.1 mV |
| 4 | 85 °C | -2 | 1.5473 V | 53.0 mV | hysteresis 53.0 mV |
| 5 | 27 °C | -3 | 1.5436 V | 56.0 mV | hysteresis 56.0 mV |
| 5 | 85 °C | -3 | 1.5471 V | 54.3 mV | hysteresis 54.3 mV |
| 8 | 27 °C | -3 | 1.5388 V | 55.0 mV | hysteresis 55.0 mV |
| 8 | 85 °C | -3 | 1.5418 V | 55.0 mV | hysteresis 55.0 mV |
| 10 | -40 °C | -3 | 1.5451 V | 50.5 mV | hysteresis 50.5 mV |
| 10 | 27 °C | -3 | 1.5436 V | 58.0 mV | hysteresis 58.0 mV |
| 10 | 85 °C | -3 | 1.5466 V | 57.5 mV | hysteresis 57.5 mV |
| 11 | -40 °C | -1 | 1.5484 V | 73.5 mV | hysteresis 73.5 mV |
| 11 | 27 °C | -1 | 1.5461 V | 80.1 mV | hysteresis 80.1 mV |
| 11 | 85 °C | -1 | 1.5493 V | 79.3 mV | hysteresis 79.3 mV |
| 13 | -40 °C | -1 | 1.5387 V | 96.7 mV | hysteresis 96.7 mV |
| 13 | 27 °C | -1 | 1.5357 V | 103.8 mV | hysteresis 103.8 mV |
| 13 | 85 °C | -1 | 1.5389 V | 100.8 mV | hysteresis 100.8 mV |
| 15 | -40 °C | 1 | 1.5538 V | 78.0 mV | hysteresis 78.0 mV |
| 15 | 27 °C | 1 | 1.5462 V | 85.5 mV | hysteresis 85.5 mV |
| 15 | 85 °C | 1 | 1.5467 V | 84.5 mV | hysteresis 84.5 mV |
| 16 | -40 °C | -7 | 1.5479 V | 18.5 mV | hysteresis 18.5 mV |
| 19 | -40 °C | -5 | 1.5381 V | 18.9 mV | hysteresis 18.9 mV |
| 20 | -40 °C | -6 | 1.5504 V | 14.1 mV | hysteresis 14.1 mV |
| 20 | 27 °C | -6 | 1.5455 V | 14.0 mV | hysteresis 14.0 mV |
| 20 | 85 °C | -6 | 1.5455 V | 13.5 mV | hysteresis 13.5 mV |
| 22 | -40 °C | -3 | 1.5417 V | 59.3 mV | hysteresis 59.3 mV |
| 22 | 27 °C | -3 | 1.5401 V | 67.0 mV | hysteresis 67.0 mV |
| 22 | 85 °C | -3 | 1.5431 V | 65.3 mV | hysteresis 65.3 mV |
| 24 | -40 °C | -1 | 1.5461 V | 15.5 mV | hysteresis 15.5 mV |
| 24 | 27 °C | -1 | 1.5406 V | 14.1 mV | hysteresis 14.1 mV |
| 24 | 85 °C | -1 | 1.5416 V | 13.0 mV | hysteresis 13.0 mV |
| 27 | -40 °C | 0 | 1.5424 V | 59.0 mV | hysteresis 59.0 mV |
| 27 | 27 °C | 0 | 1.5359 V | 65.0 mV | hysteresis 65.0 mV |
| 27 | 85 °C | 0 | 1.5382 V | 62.6 mV | hysteresis 62.6 mV |
| 28 | -40 °C | -5 | 1.5400 V | 50.5 mV | hysteresis 50.5 mV |
| 28 | 27 °C | -5 | 1.5360 V | 57.9 mV | hysteresis 57.9 mV |
| 28 | 85 °C | -5 | 1.5380 V | 57.0 mV | hysteresis 57.0 mV |
| 29 | -40 °C | -6 | 1.5360 V | 18.9 mV | hysteresis 18.9 mV |
| 31 | -40 °C | -1 | 1.5435 V | 60.5 mV | hysteresis 60.5 mV |
| 31 | 27 °C | -1 | 1.5375 V | 67.3 mV | hysteresis 67.3 mV |
| 31 | 85 °C | -1 | 1.5390 V | 66.5 mV | hysteresis 66.5 mV |
| 34 | -40 °C | -5 | 1.5380 V | 11.0 mV | hysteresis 11.0 mV |
| 34 | 27 °C | -5 | 1.5405 V | 11.3 mV | hysteresis 11.3 mV |
| 34 | 85 °C | -5 | 1.5450 V | 11.2 mV | hysteresis 11.2 mV |
| 35 | 27 °C | -5 | 1.5399 V | 56.0 mV | hysteresis 56.0 mV |
| 35 | 85 °C | -5 | 1.5438 V | 55.1 mV | hysteresis 55.1 mV |
| 36 | -40 °C | 0 | 1.5460 V | 74.7 mV | hysteresis 74.7 mV |
| 36 | 27 °C | 0 | 1.5392 V | 81.6 mV | hysteresis 81.6 mV |
| 36 | 85 °C | 0 | 1.5412 V | 80.0 mV | hysteresis 80.0 mV |
| 39 | -40 °C | 4 | 1.5458 V | 72.3 mV | hysteresis 72.3 mV |
| 39 | 27 °C | 4 | 1.5392 V | 78.4 mV | hysteresis 78.4 mV |
| 39 | 85 °C | 4 | 1.5407 V | 76.5 mV | hysteresis 76.5 mV |
| 42 | -40 °C | -7 | 1.5336 V | 10.8 mV | hysteresis 10.8 mV |
| 42 | 27 °C | -7 | 1.5415 V | 12.8 mV | hysteresis 12.8 mV |
| 42 | 85 °C | -7 | 1.5491 V | 11.8 mV | hysteresis 11.8 mV |
| 43 | -40 °C | -3 | 1.5373 V | 13.9 mV | hysteresis 13.9 mV |
| 43 | 27 °C | -3 | 1.5348 V | 15.1 mV | hysteresis 15.1 mV |
| 43 | 85 °C | -3 | 1.5368 V | 14.8 mV | hysteresis 14.8 mV |
| 44 | -40 °C | -1 | 1.5445 V | 71.9 mV | hysteresis 71.9 mV |
| 44 | 27 °C | -1 | 1.5424 V | 78.0 mV | hysteresis 78.0 mV |
| 44 | 85 °C | -1 | 1.5460 V | 75.4 mV | hysteresis 75.4 mV |
| 46 | -40 °C | -3 | 1.5331 V | 55.6 mV | hysteresis 55.6 mV |
| 46 | 27 °C | -3 | 1.5381 V | 63.1 mV | hysteresis 63.1 mV |
| 46 | 85 °C | -3 | 1.5455 V | 62.0 mV | hysteresis 62.0 mV |
| 47 | -40 °C | -6 | 1.5453 V | 12.9 mV | hysteresis 12.9 mV |
| 47 | 27 °C | -6 | 1.5462 V | 14.9 mV | hysteresis 14.9 mV |
| 47 | 85 °C | -6 | 1.5506 V | 14.6 mV | hysteresis 14.6 mV |
| 48 | -40 °C | -4 | 1.5470 V | 58.4 mV | hysteresis 58.4 mV |
| 48 | 27 °C | -4 | 1.5455 V | 66.5 mV | hysteresis 66.5 mV |
| 48 | 85 °C | -4 | 1.5485 V | 66.0 mV | hysteresis 66.0 mV |
| 50 | -40 °C | -10 | 1.5388 V | 18.6 mV | hysteresis 18.6 mV |
| 52 | -40 °C | -4 | 1.5395 V | 17.7 mV | hysteresis 17.7 mV |
| 53 | -40 °C | 2 | 1.5497 V | 17.5 mV | hysteresis 17.5 mV |
| 53 | 27 °C | 2 | 1.5447 V | 18.4 mV | hysteresis 18.4 mV |
| 53 | 85 °C | 2 | 1.5457 V | 18.2 mV | hysteresis 18.2 mV |
| 54 | -40 °C | -6 | 1.5399 V | 18.3 mV | hysteresis 18.3 mV |
| 55 | -40 °C | 0 | 1.5479 V | 59.0 mV | hysteresis 59.0 mV |
| 55 | 27 °C | 0 | 1.5409 V | 66.4 mV | hysteresis 66.4 mV |
| 55 | 85 °C | 0 | 1.5434 V | 64.0 mV | hysteresis 64.0 mV |
| 57 | -40 °C | 1 | 1.5433 V | 60.0 mV | hysteresis 60.0 mV |
| 57 | 27 °C | 1 | 1.5363 V | 65.1 mV | hysteresis 65.1 mV |
| 57 | 85 °C | 1 | 1.5373 V | 64.0 mV | hysteresis 64.0 mV |
| 58 | -40 °C | -7 | 1.5404 V | 14.6 mV | hysteresis 14.6 mV |
| 58 | 27 °C | -7 | 1.5362 V | 13.5 mV | hysteresis 13.5 mV |
| 58 | 85 °C | -7 | 1.5359 V | 13.0 mV | hysteresis 13.0 mV |
| 59 | -40 °C | -5 | 1.5434 V | 55.4 mV | hysteresis 55.4 mV |
| 59 | 27 °C | -5 | 1.5394 V | 62.4 mV | hysteresis 62.4 mV |
| 59 | 85 °C | -5 | 1.5411 V | 62.3 mV | hysteresis 62.3 mV |
| 60 | -40 °C | 0 | 1.5485 V | 52.5 mV | hysteresis 52.5 mV |
| 60 | 27 °C | 0 | 1.5445 V | 58.0 mV | hysteresis 58.0 mV |
| 60 | 85 °C | 0 | 1.5475 V | 56.0 mV | hysteresis 56.0 mV |
| 62 | -40 °C | -7 | 1.5407 V | 17.4 mV | hysteresis 17.4 mV |
| 63 | -40 °C | -4 | 1.5487 V | 12.0 mV | hysteresis 12.0 mV |
| 63 | 27 °C | -4 | 1.5461 V | 9.7 mV | hysteresis 9.7 mV |
| 63 | 85 °C | -4 | 1.5475 V | 11.0 mV | hysteresis 11.0 mV |
| 66 | -40 °C | -7 | 1.5348 V | 16.5 mV | hysteresis 16.5 mV |
| 66 | 27 °C | -7 | 1.5393 V | 19.7 mV | hysteresis 19.7 mV |
| 68 | -40 °C | -1 | 1.5337 V | 68.8 mV | hysteresis 68.8 mV |
| 68 | 27 °C | -1 | 1.5345 V | 76.0 mV | hysteresis 76.0 mV |
| 68 | 85 °C | -1 | 1.5395 V | 75.5 mV | hysteresis 75.5 mV |
| 69 | -40 °C | -5 | 1.5432 V | 50.1 mV | hysteresis 50.1 mV |
| 69 | 27 °C | -5 | 1.5364 V | 55.5 mV | hysteresis 55.5 mV |
| 69 | 85 °C | -5 | 1.5353 V | 55.5 mV | hysteresis 55.5 mV |
| 71 | 27 °C | -7 | 1.5346 V | 50.8 mV | hysteresis 50.8 mV |
| 73 | -40 °C | -4 | 1.5488 V | 18.5 mV | hysteresis 18.5 mV |
| 73 | 27 °C | -4 | 1.5429 V | 17.3 mV | hysteresis 17.3 mV |
| 73 | 85 °C | -4 | 1.5418 V | 16.5 mV | hysteresis 16.5 mV |
| 74 | -40 °C | -5 | 1.5392 V | 73.0 mV | hysteresis 73.0 mV |
| 74 | 27 °C | -5 | 1.5382 V | 80.7 mV | hysteresis 80.7 mV |
| 74 | 85 °C | -5 | 1.5429 V | 79.4 mV | hysteresis 79.4 mV |
| 76 | -40 °C | -5 | 1.5341 V | 17.0 mV | hysteresis 17.0 mV |
| 77 | -40 °C | -2 | 1.5359 V | 18.1 mV | hysteresis 18.1 mV |
| 79 | 27 °C | -4 | 1.5380 V | 50.4 mV | hysteresis 50.4 mV |
| 80 | 27 °C | -2 | 1.5363 V | 53.4 mV | hysteresis 53.4 mV |
| 80 | 85 °C | -2 | 1.5360 V | 51.8 mV | hysteresis 51.8 mV |
| 82 | -40 °C | 1 | 1.5376 V | 50.7 mV | hysteresis 50.7 mV |
| 82 | 27 °C | 1 | 1.5361 V | 57.4 mV | hysteresis 57.4 mV |
| 82 | 85 °C | 1 | 1.5406 V | 56.0 mV | hysteresis 56.0 mV |
| 84 | -40 °C | -8 | 1.5368 V | 18.2 mV | hysteresis 18.2 mV |
| 85 | -40 °C | -3 | 1.5421 V | 12.3 mV | hysteresis 12.3 mV |
| 85 | 27 °C | -3 | 1.5411 V | 12.5 mV | hysteresis 12.5 mV |
| 85 | 85 °C | -3 | 1.5440 V | 10.8 mV | hysteresis 10.8 mV |
| 86 | -40 °C | 2 | 1.5486 V | 65.9 mV | hysteresis 65.9 mV |
| 86 | 27 °C | 2 | 1.5406 V | 72.3 mV | hysteresis 72.3 mV |
| 86 | 85 °C | 2 | 1.5406 V | 71.5 mV | hysteresis 71.5 mV |
| 87 | 27 °C | -3 | 1.5418 V | 52.3 mV | hysteresis 52.3 mV |
| 87 | 85 °C | -3 | 1.5442 V | 50.5 mV | hysteresis 50.5 mV |
| 90 | -40 °C | -2 | 1.5454 V | 14.0 mV | hysteresis 14.0 mV |
| 90 | 27 °C | -2 | 1.5429 V | 16.3 mV | hysteresis 16.3 mV |
| 90 | 85 °C | -2 | 1.5460 V | 15.9 mV | hysteresis 15.9 mV |
| 91 | -40 °C | -4 | 1.5363 V | 53.5 mV | hysteresis 53.5 mV |
| 91 | 27 °C | -4 | 1.5448 V | 59.9 mV | hysteresis 59.9 mV |
| 91 | 85 °C | -4 | 1.5547 V | 57.5 mV | hysteresis 57.5 mV |
| 92 | -40 °C | -9 | 1.5294 V | 8.6 mV | hysteresis 8.6 mV |
| 92 | 27 °C | -9 | 1.5350 V | 10.5 mV | hysteresis 10.5 mV |
| 92 | 85 °C | -9 | 1.5410 V | 10.4 mV | hysteresis 10.4 mV |
| 93 | -40 °C | -5 | 1.5393 V | 10.0 mV | hysteresis 10.0 mV |
| 93 | 27 °C | -5 | 1.5394 V | 11.5 mV | hysteresis 11.5 mV |
| 93 | 85 °C | -5 | 1.5429 V | 11.0 mV | hysteresis 11.0 mV |
| 97 | -40 °C | -2 | 1.5353 V | 77.5 mV | hysteresis 77.5 mV |
| 97 | 27 °C | -2 | 1.5353 V | 86.0 mV | hysteresis 86.0 mV |
| 97 | 85 °C | -2 | 1.5398 V | 86.4 mV | hysteresis 86.4 mV |
| 98 | -40 °C | -6 | 1.5374 V | 74.9 mV | hysteresis 74.9 mV |
| 98 | 27 °C | -6 | 1.5354 V | 82.6 mV | hysteresis 82.6 mV |
| 98 | 85 °C | -6 | 1.5386 V | 82.8 mV | hysteresis 82.8 mV |
| 99 | -40 °C | -4 | 1.5439 V | 14.4 mV | hysteresis 14.4 mV |
| 99 | 27 °C | -4 | 1.5416 V | 16.5 mV | hysteresis 16.5 mV |
| 99 | 85 °C | -4 | 1.5436 V | 16.0 mV | hysteresis 16.0 mV |
| 100 | -40 °C | -3 | 1.5483 V | 15.0 mV | hysteresis 15.0 mV |
| 100 | 27 °C | -3 | 1.5422 V | 14.3 mV | hysteresis 14.3 mV |
| 100 | 85 °C | -3 | 1.5422 V | 14.5 mV | hysteresis 14.5 mV |
