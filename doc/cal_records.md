# ANCREL timed calibration over mismatch

Written by make cal-records from one signoff run of signoff/records/ancrel_cal.toml: cal_timed at typ and fast, three mismatch samples each, output codes 0 and 15, the pair offset 0.3 LSB above code 16; the extracted core and reference with schematic bod and shifters. CI runs the same bench at slow without mismatch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sequencer's found trim code against the settled .op search, pair offset 0.3 LSB above code 16, the worse of output codes 0 and 15 | at most 1 | 3 | LSB | typ bal=16 sample 1 | 1 | 3 | missed on the schematic |
| VOUT error at the output code after that timed calibration, the larger of codes 0 and 15, the vout_error limit | at most 25 | 10.772 | mV | typ bal=16 sample 1 | 1.067 | 10.772 | met on the schematic |

| row | where | value | netlist |
|---|---|---|---|
| cal_timed_code | typ bal=16 sample 1 | 3 LSB | schematic |
| cal_timed_code | typ bal=16 sample 2 | 3 LSB | schematic |
| cal_timed_code | typ bal=16 sample 3 | 2 LSB | schematic |
| cal_timed_code | fast bal=16 sample 1 | 3 LSB | schematic |
| cal_timed_code | fast bal=16 sample 2 | 2 LSB | schematic |
| cal_timed_code | fast bal=16 sample 3 | 1 LSB | schematic |
| cal_timed_error | typ bal=16 sample 1 | 10.77 mV | schematic |
| cal_timed_error | typ bal=16 sample 2 | 1.067 mV | schematic |
| cal_timed_error | typ bal=16 sample 3 | 2.311 mV | schematic |
| cal_timed_error | fast bal=16 sample 1 | 4.873 mV | schematic |
| cal_timed_error | fast bal=16 sample 2 | 3.456 mV | schematic |
| cal_timed_error | fast bal=16 sample 3 | 2.205 mV | schematic |
