# ANCREL crossings

Written by make crossings from one signoff run of signoff/crossings/ancrel_crossings.toml: each block's shortest bench at the crossings of the specification's ranges, schematic blocks with the extracted core.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ugen_pm | at least 50 | 60.343 | deg | ss_passives_bcs | 60.343 | 67.493 | met on the schematic |
| dac_copy | at least 0.9985, at most 1.0015 | 1 |  | ff_passives_wcs | 1 | 1 | met on the schematic |
| ea_pm | at least 50 | 65.834 | deg | fast_hot_3v0 | 65.834 | 82.002 | met |
| ea_droop | at most 300 | 90.385 | mV | slow_cold | 72.544 | 90.385 | met |
| trim_lsb | at most 2.1 | 2.0227 | mV | fast_hot_3v0 | 1.2931 | 2.0227 | met |
| trim_span_hi | at least 30 | 41.353 | mV | slow_cold | 41.353 | 64.738 | met |
| trim_span_lo | at least 30 | 40.114 | mV | slow_cold | 40.114 | 62.694 | met |
| cal_gap_on | at least 20 | 51.994 | ns | fast_hot_3v0 | 51.994 | 144.09 | met on the schematic |
| cal_gap_off | at least 20 | 46.61 | ns | fast_hot_3v0 | 46.61 | 115.06 | met on the schematic |
| bod_fall | at least 2.69, at most 2.81 | 2.7528 | V | fast_hot_3v0 | 2.7502 | 2.7528 | met on the schematic |
| bod_hyst | at least 30, at most 120 | 71.893 | mV | fast_hot_3v0 | 71.893 | 77.458 | met on the schematic |
| ok_without_vref | at most 0.1 | 9.1337e-08 | V | ff_passives_wcs | 1.9501e-12 | 9.1337e-08 | met on the schematic |

| row | where | value | netlist |
|---|---|---|---|
| ugen_pm | slow_cold | 67.22 deg | schematic |
| ugen_pm | fast_hot_3v0 | 60.45 deg | schematic |
| ugen_pm | ss_passives_bcs | 60.34 deg | schematic |
| ugen_pm | ff_passives_wcs | 67.49 deg | schematic |
| dac_copy | slow_cold | 1  | schematic |
| dac_copy | fast_hot_3v0 | 1  | schematic |
| dac_copy | ss_passives_bcs | 1  | schematic |
| dac_copy | ff_passives_wcs | 1  | schematic |
| ea_pm | slow_cold | 82 deg | configured |
| ea_pm | fast_hot_3v0 | 65.83 deg | configured |
| ea_pm | ss_passives_bcs | 74.28 deg | configured |
| ea_pm | ff_passives_wcs | 75.66 deg | configured |
| ea_droop | slow_cold | 90.39 mV | configured |
| ea_droop | fast_hot_3v0 | 75.64 mV | configured |
| ea_droop | ss_passives_bcs | 72.54 mV | configured |
| ea_droop | ff_passives_wcs | 88.03 mV | configured |
| trim_lsb | slow_cold | 1.293 mV | configured |
| trim_lsb | fast_hot_3v0 | 2.023 mV | configured |
| trim_lsb | ss_passives_bcs | 1.46 mV | configured |
| trim_lsb | ff_passives_wcs | 1.764 mV | configured |
| trim_span_hi | slow_cold | 41.35 mV | configured |
| trim_span_hi | fast_hot_3v0 | 64.74 mV | configured |
| trim_span_hi | ss_passives_bcs | 46.7 mV | configured |
| trim_span_hi | ff_passives_wcs | 56.42 mV | configured |
| trim_span_lo | slow_cold | 40.11 mV | configured |
| trim_span_lo | fast_hot_3v0 | 62.69 mV | configured |
| trim_span_lo | ss_passives_bcs | 45.3 mV | configured |
| trim_span_lo | ff_passives_wcs | 54.71 mV | configured |
| cal_gap_on | slow_cold | 144.1 ns | schematic |
| cal_gap_on | fast_hot_3v0 | 51.99 ns | schematic |
| cal_gap_on | ss_passives_bcs | 71.89 ns | schematic |
| cal_gap_on | ff_passives_wcs | 103.1 ns | schematic |
| cal_gap_off | slow_cold | 115.1 ns | schematic |
| cal_gap_off | fast_hot_3v0 | 46.61 ns | schematic |
| cal_gap_off | ss_passives_bcs | 58.58 ns | schematic |
| cal_gap_off | ff_passives_wcs | 89.92 ns | schematic |
| bod_fall | slow_cold | 2.752 V | schematic |
| bod_fall | fast_hot_3v0 | 2.753 V | schematic |
| bod_fall | ss_passives_bcs | 2.753 V | schematic |
| bod_fall | ff_passives_wcs | 2.75 V | schematic |
| bod_hyst | slow_cold | 73.79 mV | schematic |
| bod_hyst | fast_hot_3v0 | 71.89 mV | schematic |
| bod_hyst | ss_passives_bcs | 71.99 mV | schematic |
| bod_hyst | ff_passives_wcs | 77.46 mV | schematic |
| ok_without_vref | slow_cold | 1.95e-12 V | schematic |
| ok_without_vref | fast_hot_3v0 | 7.366e-08 V | schematic |
| ok_without_vref | ss_passives_bcs | 1.95e-12 V | schematic |
| ok_without_vref | ff_passives_wcs | 9.134e-08 V | schematic |
