# ANCREL timed calibration over mismatch

Written by make cal-records from one signoff run of signoff/records/ancrel_cal.toml: cal_timed at typ and fast, three mismatch samples each, output codes 0 and 15, the pair offset 0.3 LSB above code 16; the extracted core and reference with schematic bod and shifters. CI runs the same bench at slow without mismatch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sequencer's found trim code against the settled .op search, pair offset 0.3 LSB above code 16, the worse of output codes 0 and 15 | at most 1 | 5 | LSB | typ bal=16 sample 2 | 1 | 5 | missed on the schematic |
| VOUT error at the output code after that timed calibration, the larger of codes 0 and 15, the vout_error limit | at most 25 | 7.182 | mV | typ bal=16 sample 1 | 0.706 | 7.182 | met on the schematic |

| row | where | value | netlist |
|---|---|---|---|
| cal_timed_code | typ bal=16 sample 1 | 2 LSB | schematic |
| cal_timed_code | typ bal=16 sample 2 | 5 LSB | schematic |
| cal_timed_code | typ bal=16 sample 3 | 4 LSB | schematic |
| cal_timed_code | fast bal=16 sample 1 | 2 LSB | schematic |
| cal_timed_code | fast bal=16 sample 2 | 4 LSB | schematic |
| cal_timed_code | fast bal=16 sample 3 | 1 LSB | schematic |
| cal_timed_error | typ bal=16 sample 1 | 7.182 mV | schematic |
| cal_timed_error | typ bal=16 sample 2 | 1.437 mV | schematic |
| cal_timed_error | typ bal=16 sample 3 | 0.706 mV | schematic |
| cal_timed_error | fast bal=16 sample 1 | 3.35 mV | schematic |
| cal_timed_error | fast bal=16 sample 2 | 0.706 mV | schematic |
| cal_timed_error | fast bal=16 sample 3 | 3.781 mV | schematic |
