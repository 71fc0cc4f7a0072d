# ANCREL model records

Written by `make records` (scripts/model_records.py) from one run on commit 3103378, started 2026-12-24 23:01 UTC, with Icarus Verilog version 13.0 (stable) (v13_0). The model file model/ancrel_model.sv had SHA-256 beginning 91815b46838a in that run. The benches are tb/seq_records_trim.sv (5 s) and tb/seq_records_bod.sv (9 s), each a sequencer with its real timing (10 MHz, BIAS 200 cycles, six trials of 10 + 32 cycles, CLOSE 100 cycles) around the real-number model, with the trim step at 1.7 mV.

## Calibration over the whole trim range

One timed calibration for an offset that balances 0.3 LSB above each code 0 to 63 and 0.3 LSB below it, VSEL from 0 to 15 in turn. A row is marked miss where the found code lies more than 1 LSB from the balance or PGOOD did not rise; own checks failed counts the failed checks of the bench's channel (timing, code, VOUT).

128 of 128 calibrations ended within 1 LSB of the balance.

| balance (LSB) | found code | code - balance (LSB) | result | PGOOD (us) | own checks failed |
|---|---|---|---|---|---|
| -0.3 | 0 | +0.3 | within 1 LSB | 67.35 | 0 |
| 0.3 | 0 | -0.3 | within 1 LSB | 67.35 | 0 |
| 0.7 | 0 | -0.7 | within 1 LSB | 67.35 | 0 |
| 1.3 | 1 | -0.3 | within 1 LSB | 67.35 | 0 |
| 1.7 | 1 | -0.7 | within 1 LSB | 67.35 | 0 |
| 2.3 | 2 | -0.3 | within 1 LSB | 67.35 | 0 |
| 2.7 | 2 | -0.7 | within 1 LSB | 67.35 | 0 |
| 3.3 | 3 | -0.3 | within 1 LSB | 67.35 | 0 |
| 3.7 | 3 | -0.7 | within 1 LSB | 67.35 | 0 |
| 4.3 | 4 | -0.3 | within 1 LSB | 67.35 | 0 |
| 4.7 | 4 | -0.7 | within 1 LSB | 67.35 | 0 |
| 5.3 | 5 | -0.3 | within 1 LSB | 67.35 | 0 |
| 5.7 | 5 | -0.7 | within 1 LSB | 67.35 | 0 |
| 6.3 | 6 | -0.3 | within 1 LSB | 67.35 | 0 |
| 6.7 | 6 | -0.7 | within 1 LSB | 67.35 | 0 |
| 7.3 | 7 | -0.3 | within 1 LSB | 67.35 | 0 |
| 7.7 | 7 | -0.7 | within 1 LSB | 67.35 | 0 |
| 8.3 | 8 | -0.3 | within 1 LSB | 67.35 | 0 |
| 8.7 | 8 | -0.7 | within 1 LSB | 67.35 | 0 |
| 9.3 | 9 | -0.3 | within 1 LSB | 67.35 | 0 |
| 9.7 | 9 | -0.7 | within 1 LSB | 67.35 | 0 |
| 10.3 | 10 | -0.3 | within 1 LSB | 67.35 | 0 |
| 10.7 | 10 | -0.7 | within 1 LSB | 67.35 | 0 |
| 11.3 | 11 | -0.3 | within 1 LSB | 67.35 | 0 |
| 11.7 | 11 | -0.7 | within 1 LSB | 67.35 | 0 |
| 12.3 | 12 | -0.3 | within 1 LSB | 67.35 | 0 |
| 12.7 | 12 | -0.7 | within 1 LSB | 67.35 | 0 |
| 13.3 | 13 | -0.3 | within 1 LSB | 67.35 | 0 |
| 13.7 | 13 | -0.7 | within 1 LSB | 67.35 | 0 |
| 14.3 | 14 | -0.3 | within 1 LSB | 67.35 | 0 |
| 14.7 | 14 | -0.7 | within 1 LSB | 67.35 | 0 |
| 15.3 | 15 | -0.3 | within 1 LSB | 67.35 | 0 |
| 15.7 | 15 | -0.7 | within 1 LSB | 67.35 | 0 |
| 16.3 | 16 | -0.3 | within 1 LSB | 67.35 | 0 |
| 16.7 | 16 | -0.7 | within 1 LSB | 67.35 | 0 |
| 17.3 | 17 | -0.3 | within 1 LSB | 67.35 | 0 |
| 17.7 | 17 | -0.7 | within 1 LSB | 67.35 | 0 |
| 18.3 | 18 | -0.3 | within 1 LSB | 67.35 | 0 |
| 18.7 | 18 | -0.7 | within 1 LSB | 67.35 | 0 |
| 19.3 | 19 | -0.3 | within 1 LSB | 67.35 | 0 |
| 19.7 | 19 | -0.7 | within 1 LSB | 67.35 | 0 |
| 20.3 | 20 | -0.3 | within 1 LSB | 67.35 | 0 |
| 20.7 | 20 | -0.7 | within 1 LSB | 67.35 | 0 |
| 21.3 | 21 | -0.3 | within 1 LSB | 67.35 | 0 |
| 21.7 | 21 | -0.7 | within 1 LSB | 67.35 | 0 |
| 22.3 | 22 | -0.3 | within 1 LSB | 67.35 | 0 |
| 22.7 | 22 | -0.7 | within 1 LSB | 67.35 | 0 |
| 23.3 | 23 | -0.3 | within 1 LSB | 67.35 | 0 |
| 23.7 | 23 | -0.7 | within 1 LSB | 67.35 | 0 |
| 24.3 | 24 | -0.3 | within 1 LSB | 67.35 | 0 |
| 24.7 | 24 | -0.7 | within 1 LSB | 67.35 | 0 |
| 25.3 | 25 | -0.3 | within 1 LSB | 67.35 | 0 |
| 25.7 | 25 | -0.7 | within 1 LSB | 67.35 | 0 |
| 26.3 | 26 | -0.3 | within 1 LSB | 67.35 | 0 |
| 26.7 | 26 | -0.7 | within 1 LSB | 67.35 | 0 |
| 27.3 | 27 | -0.3 | within 1 LSB | 67.35 | 0 |
| 27.7 | 27 | -0.7 | within 1 LSB | 67.35 | 0 |
| 28.3 | 28 | -0.3 | within 1 LSB | 67.35 | 0 |
| 28.7 | 28 | -0.7 | within 1 LSB | 67.35 | 0 |
| 29.3 | 29 | -0.3 | within 1 LSB | 67.35 | 0 |
| 29.7 | 29 | -0.7 | within 1 LSB | 67.35 | 0 |
| 30.3 | 30 | -0.3 | within 1 LSB | 67.35 | 0 |
| 30.7 | 30 | -0.7 | within 1 LSB | 67.35 | 0 |
| 31.3 | 31 | -0.3 | within 1 LSB | 67.35 | 0 |
| 31.7 | 31 | -0.7 | within 1 LSB | 67.35 | 0 |
| 32.3 | 32 | -0.3 | within 1 LSB | 67.35 | 0 |
| 32.7 | 32 | -0.7 | within 1 LSB | 67.35 | 0 |
| 33.3 | 33 | -0.3 | within 1 LSB | 67.35 | 0 |
| 33.7 | 33 | -0.7 | within 1 LSB | 67.35 | 0 |
| 34.3 | 34 | -0.3 | within 1 LSB | 67.35 | 0 |
| 34.7 | 34 | -0.7 | within 1 LSB | 67.35 | 0 |
| 35.3 | 35 | -0.3 | within 1 LSB | 67.35 | 0 |
| 35.7 | 35 | -0.7 | within 1 LSB | 67.35 | 0 |
| 36.3 | 36 | -0.3 | within 1 LSB | 67.35 | 0 |
| 36.7 | 36 | -0.7 | within 1 LSB | 67.35 | 0 |
| 37.3 | 37 | -0.3 | within 1 LSB | 67.35 | 0 |
| 37.7 | 37 | -0.7 | within 1 LSB | 67.35 | 0 |
| 38.3 | 38 | -0.3 | within 1 LSB | 67.35 | 0 |
| 38.7 | 38 | -0.7 | within 1 LSB | 67.35 | 0 |
| 39.3 | 39 | -0.3 | within 1 LSB | 67.35 | 0 |
| 39.7 | 39 | -0.7 | within 1 LSB | 67.35 | 0 |
| 40.3 | 40 | -0.3 | within 1 LSB | 67.35 | 0 |
| 40.7 | 40 | -0.7 | within 1 LSB | 67.35 | 0 |
| 41.3 | 41 | -0.3 | within 1 LSB | 67.35 | 0 |
| 41.7 | 41 | -0.7 | within 1 LSB | 67.35 | 0 |
| 42.3 | 42 | -0.3 | within 1 LSB | 67.35 | 0 |
| 42.7 | 42 | -0.7 | within 1 LSB | 67.35 | 0 |
| 43.3 | 43 | -0.3 | within 1 LSB | 67.35 | 0 |
| 43.7 | 43 | -0.7 | within 1 LSB | 67.35 | 0 |
| 44.3 | 44 | -0.3 | within 1 LSB | 67.35 | 0 |
| 44.7 | 44 | -0.7 | within 1 LSB | 67.35 | 0 |
| 45.3 | 45 | -0.3 | within 1 LSB | 67.35 | 0 |
| 45.7 | 45 | -0.7 | within 1 LSB | 67.35 | 0 |
| 46.3 | 46 | -0.3 | within 1 LSB | 67.35 | 0 |
| 46.7 | 46 | -0.7 | within 1 LSB | 67.35 | 0 |
| 47.3 | 47 | -0.3 | within 1 LSB | 67.35 | 0 |
| 47.7 | 47 | -0.7 | within 1 LSB | 67.35 | 0 |
| 48.3 | 48 | -0.3 | within 1 LSB | 67.35 | 0 |
| 48.7 | 48 | -0.7 | within 1 LSB | 67.35 | 0 |
| 49.3 | 49 | -0.3 | within 1 LSB | 67.35 | 0 |
| 49.7 | 49 | -0.7 | within 1 LSB | 67.35 | 0 |
| 50.3 | 50 | -0.3 | within 1 LSB | 67.35 | 0 |
| 50.7 | 50 | -0.7 | within 1 LSB | 67.35 | 0 |
| 51.3 | 51 | -0.3 | within 1 LSB | 67.35 | 0 |
| 51.7 | 51 | -0.7 | within 1 LSB | 67.35 | 0 |
| 52.3 | 52 | -0.3 | within 1 LSB | 67.35 | 0 |
| 52.7 | 52 | -0.7 | within 1 LSB | 67.35 | 0 |
| 53.3 | 53 | -0.3 | within 1 LSB | 67.35 | 0 |
| 53.7 | 53 | -0.7 | within 1 LSB | 67.35 | 0 |
| 54.3 | 54 | -0.3 | within 1 LSB | 67.35 | 0 |
| 54.7 | 54 | -0.7 | within 1 LSB | 67.35 | 0 |
| 55.3 | 55 | -0.3 | within 1 LSB | 67.35 | 0 |
| 55.7 | 55 | -0.7 | within 1 LSB | 67.35 | 0 |
| 56.3 | 56 | -0.3 | within 1 LSB | 67.35 | 0 |
| 56.7 | 56 | -0.7 | within 1 LSB | 67.35 | 0 |
| 57.3 | 57 | -0.3 | within 1 LSB | 67.35 | 0 |
| 57.7 | 57 | -0.7 | within 1 LSB | 67.35 | 0 |
| 58.3 | 58 | -0.3 | within 1 LSB | 67.35 | 0 |
| 58.7 | 58 | -0.7 | within 1 LSB | 67.35 | 0 |
| 59.3 | 59 | -0.3 | within 1 LSB | 67.35 | 0 |
| 59.7 | 59 | -0.7 | within 1 LSB | 67.35 | 0 |
| 60.3 | 60 | -0.3 | within 1 LSB | 67.35 | 0 |
| 60.7 | 60 | -0.7 | within 1 LSB | 67.35 | 0 |
| 61.3 | 61 | -0.3 | within 1 LSB | 67.35 | 0 |
| 61.7 | 61 | -0.7 | within 1 LSB | 67.35 | 0 |
| 62.3 | 62 | -0.3 | within 1 LSB | 67.35 | 0 |
| 62.7 | 62 | -0.7 | within 1 LSB | 67.35 | 0 |
| 63.3 | 63 | -0.3 | within 1 LSB | 67.35 | 0 |

## Long brown-out sequences

Six offsets share one VDDH, which dips from 3.3 V to each depth on linear ramps, for each time at the bottom, first with the clock running and then with the clock stopped from 1 us before the dip until VDDH is at its bottom. A dip to 2.78 V stays inside the brown-out hysteresis and must not trip. For each dip the record gives the offsets whose ok fell, whose PGOOD fell at the same instant as ok (or stayed up with ok), that calibrated again (or not, where ok stayed up) and ended with PGOOD up on the code of their first calibration, the clock edges between the dip's start and ok's fall (with the clock stopped), and the longest time from the reset release to PGOOD.

First calibration: 0.3 to code 0, 16.3 to code 16, 31.7 to code 31, 32.3 to code 32, 48.3 to code 48, 62.7 to code 62. 56 of 56 dips went as expected.

| dip | depth (V) | bottom (us) | ramps (us) | clock | ok fell | PGOOD fell with ok | calibrations as expected | same code | clock edges before ok fell | release to PGOOD (us) | result |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 2.78 | 0.5 | 1 | running | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 2 | 2.78 | 2 | 10 | running | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 3 | 2.78 | 10 | 1 | running | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 4 | 2.78 | 50 | 10 | running | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 5 | 2.74 | 0.5 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.39 | as expected |
| 6 | 2.74 | 2 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.31 | as expected |
| 7 | 2.74 | 10 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.39 | as expected |
| 8 | 2.74 | 50 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.31 | as expected |
| 9 | 2.60 | 0.5 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.32 | as expected |
| 10 | 2.60 | 2 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.39 | as expected |
| 11 | 2.60 | 10 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.32 | as expected |
| 12 | 2.60 | 50 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.39 | as expected |
| 13 | 2.20 | 0.5 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.37 | as expected |
| 14 | 2.20 | 2 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.40 | as expected |
| 15 | 2.20 | 10 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.37 | as expected |
| 16 | 2.20 | 50 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.40 | as expected |
| 17 | 1.50 | 0.5 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.40 | as expected |
| 18 | 1.50 | 2 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.40 | as expected |
| 19 | 1.50 | 10 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.40 | as expected |
| 20 | 1.50 | 50 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.40 | as expected |
| 21 | 0.80 | 0.5 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.33 | as expected |
| 22 | 0.80 | 2 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.36 | as expected |
| 23 | 0.80 | 10 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.33 | as expected |
| 24 | 0.80 | 50 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.36 | as expected |
| 25 | 0.00 | 0.5 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.38 | as expected |
| 26 | 0.00 | 2 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.39 | as expected |
| 27 | 0.00 | 10 | 1 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.38 | as expected |
| 28 | 0.00 | 50 | 10 | running | 6/6 | 6/6 | 6/6 | 6/6 | - | 55.39 | as expected |
| 29 | 2.78 | 0.5 | 1 | stopped | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 30 | 2.78 | 2 | 10 | stopped | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 31 | 2.78 | 10 | 1 | stopped | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 32 | 2.78 | 50 | 10 | stopped | 0/6 | 6/6 | 6/6 | 6/6 | - | - | as expected |
| 33 | 2.74 | 0.5 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.34 | as expected |
| 34 | 2.74 | 2 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.36 | as expected |
| 35 | 2.74 | 10 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.34 | as expected |
| 36 | 2.74 | 50 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.36 | as expected |
| 37 | 2.60 | 0.5 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.37 | as expected |
| 38 | 2.60 | 2 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.34 | as expected |
| 39 | 2.60 | 10 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.37 | as expected |
| 40 | 2.60 | 50 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.34 | as expected |
| 41 | 2.20 | 0.5 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.32 | as expected |
| 42 | 2.20 | 2 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.35 | as expected |
| 43 | 2.20 | 10 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.32 | as expected |
| 44 | 2.20 | 50 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.35 | as expected |
| 45 | 1.50 | 0.5 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.35 | as expected |
| 46 | 1.50 | 2 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.35 | as expected |
| 47 | 1.50 | 10 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.35 | as expected |
| 48 | 1.50 | 50 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.35 | as expected |
| 49 | 0.80 | 0.5 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.38 | as expected |
| 50 | 0.80 | 2 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.31 | as expected |
| 51 | 0.80 | 10 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.38 | as expected |
| 52 | 0.80 | 50 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.31 | as expected |
| 53 | 0.00 | 0.5 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.33 | as expected |
| 54 | 0.00 | 2 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.34 | as expected |
| 55 | 0.00 | 10 | 1 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.33 | as expected |
| 56 | 0.00 | 50 | 10 | stopped | 6/6 | 6/6 | 6/6 | 6/6 | 0 | 55.34 | as expected |
