# ANCREL crossings

Written by make crossings from one signoff run of signoff/crossings/ancrel_crossings.toml: each block's shortest bench at the crossings of the specification's ranges, the extracted core and reference with schematic bod and shifters.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ugen_pm | at least 50 | 57.976 | deg | fast_cold_3v0 | 57.976 | 66.242 | met |
| ugen_startup | at most 1 | 0.28435 | % | slow_hot_3v0 tramp=10u | 0 | 0.28435 | met |
| ugen_startup_vref | at most 1 | 0.29944 | % | slow_hot_3v0 tramp=10u | 0.012632 | 0.29944 | met |
| dac_copy | at least 0.9985, at most 1.0015 | 0.99996 |  | fast_hot_3v0 | 0.99996 | 1 | met |
| ea_pm | at least 50 | 61.446 | deg | fast_hot_3v0 | 61.446 | 80.692 | met |
| ea_droop | at most 300 | 89.236 | mV | slow_hot_3v0 | 55.634 | 89.236 | met |
| trim_lsb | at most 2.1 | 1.7082 | mV | fast_hot_3v0 | 1.0513 | 1.7082 | met |
| trim_span_hi | at least 30 | 33.628 | mV | slow_cold_3v6 | 33.628 | 54.685 | met |
| trim_span_lo | at least 30 | 32.605 | mV | slow_cold_3v6 | 32.605 | 52.93 | met |
| cal_gap_on | at least 20 | 51.955 | ns | fast_hot_3v6 | 51.955 | 144.82 | met on the schematic |
| cal_gap_off | at least 20 | 45.91 | ns | fast_hot_3v6 | 45.91 | 115.57 | met on the schematic |
| bod_fall | at least 2.69, at most 2.81 | 2.7529 | V | fast_hot_3v0 | 2.7501 | 2.7529 | met on the schematic |
| bod_hyst | at least 30, at most 120 | 71.928 | mV | fast_hot_3v0 | 71.928 | 77.839 | met on the schematic |
| ok_without_vref | at most 0.1 | 9.1336e-08 | V | ff_passives_wcs | 1.9501e-12 | 9.1336e-08 | met on the schematic |

| row | where | value | netlist |
|---|---|---|---|
| ugen_pm | slow_cold_3v0 | 65.37 deg | configured |
| ugen_pm | slow_cold_3v6 | 65.44 deg | configured |
| ugen_pm | slow_hot_3v0 | 66.21 deg | configured |
| ugen_pm | slow_hot_3v6 | 66.24 deg | configured |
| ugen_pm | fast_cold_3v0 | 57.98 deg | configured |
| ugen_pm | fast_cold_3v6 | 58.02 deg | configured |
| ugen_pm | fast_hot_3v0 | 59.05 deg | configured |
| ugen_pm | fast_hot_3v6 | 59.06 deg | configured |
| ugen_pm | ss_passives_bcs | 58.95 deg | configured |
| ugen_pm | ff_passives_wcs | 65.62 deg | configured |
| ugen_startup | slow_cold_3v0 tramp=10u | 0.0007999 % | configured |
| ugen_startup | slow_cold_3v0 tramp=1m | 3.636e-05 % | configured |
| ugen_startup | slow_cold_3v6 tramp=10u | 0.04642 % | configured |
| ugen_startup | slow_cold_3v6 tramp=1m | 3.635e-05 % | configured |
| ugen_startup | slow_hot_3v0 tramp=10u | 0.2843 % | configured |
| ugen_startup | slow_hot_3v0 tramp=1m | 8.19e-05 % | configured |
| ugen_startup | slow_hot_3v6 tramp=10u | 0.08324 % | configured |
| ugen_startup | slow_hot_3v6 tramp=1m | 8.188e-05 % | configured |
| ugen_startup | fast_cold_3v0 tramp=10u | 0.003537 % | configured |
| ugen_startup | fast_cold_3v0 tramp=1m | 2.183e-05 % | configured |
| ugen_startup | fast_cold_3v6 tramp=10u | 0.001004 % | configured |
| ugen_startup | fast_cold_3v6 tramp=1m | 0 % | configured |
| ugen_startup | fast_hot_3v0 tramp=10u | 0.02969 % | configured |
| ugen_startup | fast_hot_3v0 tramp=1m | 0 % | configured |
| ugen_startup | fast_hot_3v6 tramp=10u | 0.01465 % | configured |
| ugen_startup | fast_hot_3v6 tramp=1m | 1.639e-05 % | configured |
| ugen_startup | ss_passives_bcs tramp=10u | 0.008058 % | configured |
| ugen_startup | ss_passives_bcs tramp=1m | 2.184e-05 % | configured |
| ugen_startup | ff_passives_wcs tramp=10u | 0.05103 % | configured |
| ugen_startup | ff_passives_wcs tramp=1m | 0.0001092 % | configured |
| ugen_startup_vref | slow_cold_3v0 tramp=10u | 0.01892 % | configured |
| ugen_startup_vref | slow_cold_3v0 tramp=1m | 0.01808 % | configured |
| ugen_startup_vref | slow_cold_3v6 tramp=10u | 0.06212 % | configured |
| ugen_startup_vref | slow_cold_3v6 tramp=1m | 0.01667 % | configured |
| ugen_startup_vref | slow_hot_3v0 tramp=10u | 0.2994 % | configured |
| ugen_startup_vref | slow_hot_3v0 tramp=1m | 0.01506 % | configured |
| ugen_startup_vref | slow_hot_3v6 tramp=10u | 0.06449 % | configured |
| ugen_startup_vref | slow_hot_3v6 tramp=1m | 0.01964 % | configured |
| ugen_startup_vref | fast_cold_3v0 tramp=10u | 0.01619 % | configured |
| ugen_startup_vref | fast_cold_3v0 tramp=1m | 0.01263 % | configured |
| ugen_startup_vref | fast_cold_3v6 tramp=10u | 0.02544 % | configured |
| ugen_startup_vref | fast_cold_3v6 tramp=1m | 0.02544 % | configured |
| ugen_startup_vref | fast_hot_3v0 tramp=10u | 0.04544 % | configured |
| ugen_startup_vref | fast_hot_3v0 tramp=1m | 0.01574 % | configured |
| ugen_startup_vref | fast_hot_3v6 tramp=10u | 0.02564 % | configured |
| ugen_startup_vref | fast_hot_3v6 tramp=1m | 0.0257 % | configured |
| ugen_startup_vref | ss_passives_bcs tramp=10u | 0.03651 % | configured |
| ugen_startup_vref | ss_passives_bcs tramp=1m | 0.02844 % | configured |
| ugen_startup_vref | ff_passives_wcs tramp=10u | 0.03179 % | configured |
| ugen_startup_vref | ff_passives_wcs tramp=1m | 0.03247 % | configured |
| dac_copy | slow_cold_3v0 | 1  | configured |
| dac_copy | slow_cold_3v6 | 1  | configured |
| dac_copy | slow_hot_3v0 | 1  | configured |
| dac_copy | slow_hot_3v6 | 1  | configured |
| dac_copy | fast_cold_3v0 | 1  | configured |
| dac_copy | fast_cold_3v6 | 1  | configured |
| dac_copy | fast_hot_3v0 | 1  | configured |
| dac_copy | fast_hot_3v6 | 1  | configured |
| dac_copy | ss_passives_bcs | 1  | configured |
| dac_copy | ff_passives_wcs | 1  | configured |
| ea_pm | slow_cold_3v0 | 78.98 deg | configured |
| ea_pm | slow_cold_3v6 | 80.69 deg | configured |
| ea_pm | slow_hot_3v0 | 71.48 deg | configured |
| ea_pm | slow_hot_3v6 | 72.63 deg | configured |
| ea_pm | fast_cold_3v0 | 71.52 deg | configured |
| ea_pm | fast_cold_3v6 | 72.87 deg | configured |
| ea_pm | fast_hot_3v0 | 61.45 deg | configured |
| ea_pm | fast_hot_3v6 | 62.35 deg | configured |
| ea_pm | ss_passives_bcs | 70.52 deg | configured |
| ea_pm | ff_passives_wcs | 72.84 deg | configured |
| ea_droop | slow_cold_3v0 | 82.2 mV | configured |
| ea_droop | slow_cold_3v6 | 76.16 mV | configured |
| ea_droop | slow_hot_3v0 | 89.24 mV | configured |
| ea_droop | slow_hot_3v6 | 83.8 mV | configured |
| ea_droop | fast_cold_3v0 | 60.16 mV | configured |
| ea_droop | fast_cold_3v6 | 55.63 mV | configured |
| ea_droop | fast_hot_3v0 | 68.13 mV | configured |
| ea_droop | fast_hot_3v6 | 63.8 mV | configured |
| ea_droop | ss_passives_bcs | 65.05 mV | configured |
| ea_droop | ff_passives_wcs | 79.4 mV | configured |
| trim_lsb | slow_cold_3v0 | 1.091 mV | configured |
| trim_lsb | slow_cold_3v6 | 1.051 mV | configured |
| trim_lsb | slow_hot_3v0 | 1.593 mV | configured |
| trim_lsb | slow_hot_3v6 | 1.538 mV | configured |
| trim_lsb | fast_cold_3v0 | 1.191 mV | configured |
| trim_lsb | fast_cold_3v6 | 1.157 mV | configured |
| trim_lsb | fast_hot_3v0 | 1.708 mV | configured |
| trim_lsb | fast_hot_3v6 | 1.66 mV | configured |
| trim_lsb | ss_passives_bcs | 1.246 mV | configured |
| trim_lsb | ff_passives_wcs | 1.477 mV | configured |
| trim_span_hi | slow_cold_3v0 | 34.89 mV | configured |
| trim_span_hi | slow_cold_3v6 | 33.63 mV | configured |
| trim_span_hi | slow_hot_3v0 | 50.97 mV | configured |
| trim_span_hi | slow_hot_3v6 | 49.19 mV | configured |
| trim_span_hi | fast_cold_3v0 | 38.11 mV | configured |
| trim_span_hi | fast_cold_3v6 | 37 mV | configured |
| trim_span_hi | fast_hot_3v0 | 54.69 mV | configured |
| trim_span_hi | fast_hot_3v6 | 53.12 mV | configured |
| trim_span_hi | ss_passives_bcs | 39.86 mV | configured |
| trim_span_hi | ff_passives_wcs | 47.26 mV | configured |
| trim_span_lo | slow_cold_3v0 | 33.82 mV | configured |
| trim_span_lo | slow_cold_3v6 | 32.6 mV | configured |
| trim_span_lo | slow_hot_3v0 | 49.37 mV | configured |
| trim_span_lo | slow_hot_3v6 | 47.67 mV | configured |
| trim_span_lo | fast_cold_3v0 | 36.94 mV | configured |
| trim_span_lo | fast_cold_3v6 | 35.88 mV | configured |
| trim_span_lo | fast_hot_3v0 | 52.93 mV | configured |
| trim_span_lo | fast_hot_3v6 | 51.45 mV | configured |
| trim_span_lo | ss_passives_bcs | 38.64 mV | configured |
| trim_span_lo | ff_passives_wcs | 45.8 mV | configured |
| cal_gap_on | slow_cold_3v0 | 144.8 ns | schematic |
| cal_gap_on | slow_cold_3v6 | 143.1 ns | schematic |
| cal_gap_on | slow_hot_3v0 | 104.6 ns | schematic |
| cal_gap_on | slow_hot_3v6 | 104.5 ns | schematic |
| cal_gap_on | fast_cold_3v0 | 72.49 ns | schematic |
| cal_gap_on | fast_cold_3v6 | 70.95 ns | schematic |
| cal_gap_on | fast_hot_3v0 | 52.47 ns | schematic |
| cal_gap_on | fast_hot_3v6 | 51.95 ns | schematic |
| cal_gap_on | ss_passives_bcs | 72.48 ns | schematic |
| cal_gap_on | ff_passives_wcs | 103.5 ns | schematic |
| cal_gap_off | slow_cold_3v0 | 115.6 ns | schematic |
| cal_gap_off | slow_cold_3v6 | 115.6 ns | schematic |
| cal_gap_off | slow_hot_3v0 | 93.89 ns | schematic |
| cal_gap_off | slow_hot_3v6 | 92.06 ns | schematic |
| cal_gap_off | fast_cold_3v0 | 57.11 ns | schematic |
| cal_gap_off | fast_cold_3v6 | 57.32 ns | schematic |
| cal_gap_off | fast_hot_3v0 | 46.83 ns | schematic |
| cal_gap_off | fast_hot_3v6 | 45.91 ns | schematic |
| cal_gap_off | ss_passives_bcs | 58.95 ns | schematic |
| cal_gap_off | ff_passives_wcs | 90.15 ns | schematic |
| bod_fall | slow_cold_3v0 | 2.752 V | schematic |
| bod_fall | slow_cold_3v6 | 2.75 V | schematic |
| bod_fall | slow_hot_3v0 | 2.752 V | schematic |
| bod_fall | slow_hot_3v6 | 2.751 V | schematic |
| bod_fall | fast_cold_3v0 | 2.752 V | schematic |
| bod_fall | fast_cold_3v6 | 2.751 V | schematic |
| bod_fall | fast_hot_3v0 | 2.753 V | schematic |
| bod_fall | fast_hot_3v6 | 2.752 V | schematic |
| bod_fall | ss_passives_bcs | 2.753 V | schematic |
| bod_fall | ff_passives_wcs | 2.75 V | schematic |
| bod_hyst | slow_cold_3v0 | 73.85 mV | schematic |
| bod_hyst | slow_cold_3v6 | 77.84 mV | schematic |
| bod_hyst | slow_hot_3v0 | 73.4 mV | schematic |
| bod_hyst | slow_hot_3v6 | 77.22 mV | schematic |
| bod_hyst | fast_cold_3v0 | 72.44 mV | schematic |
| bod_hyst | fast_cold_3v6 | 75.13 mV | schematic |
| bod_hyst | fast_hot_3v0 | 71.93 mV | schematic |
| bod_hyst | fast_hot_3v6 | 74.53 mV | schematic |
| bod_hyst | ss_passives_bcs | 72.04 mV | schematic |
| bod_hyst | ff_passives_wcs | 77.51 mV | schematic |
| ok_without_vref | slow_cold_3v0 | 1.95e-12 V | schematic |
| ok_without_vref | slow_cold_3v6 | 2.912e-12 V | schematic |
| ok_without_vref | slow_hot_3v0 | 5.784e-09 V | schematic |
| ok_without_vref | slow_hot_3v6 | 6e-09 V | schematic |
| ok_without_vref | fast_cold_3v0 | 1.052e-09 V | schematic |
| ok_without_vref | fast_cold_3v6 | 3.64e-09 V | schematic |
| ok_without_vref | fast_hot_3v0 | 7.366e-08 V | schematic |
| ok_without_vref | fast_hot_3v6 | 9.134e-08 V | schematic |
| ok_without_vref | ss_passives_bcs | 1.95e-12 V | schematic |
| ok_without_vref | ff_passives_wcs | 9.134e-08 V | schematic |
