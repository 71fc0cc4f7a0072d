# ANCREL timed calibration over mismatch

Written by make cal-records from one signoff run of signoff/records/ancrel_cal.toml: cal_timed at typ and fast, three mismatch samples each, output codes 0 and 15, the pair offset 0.3 LSB above code 16; schematic blocks with the extracted core. CI runs the same bench at slow without mismatch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Sequencer's found trim code against the settled .op search, pair offset 0.3 LSB above code 16, output codes 0 and 15 | at most 1 | 2 | LSB | typ bal=16 code=0 sample 1 | 0 | 2 | missed on the schematic |
| VOUT error at the output code after that timed calibration, the vout_error limit | at most 25 | 8.027 | mV | fast bal=16 code=15 sample 1 | 0.208 | 8.027 | met on the schematic |

| row | where | value | netlist |
|---|---|---|---|
| cal_timed_code | typ bal=16 code=0 sample 1 | 2 LSB | schematic |
| cal_timed_code | typ bal=16 code=0 sample 2 | 2 LSB | schematic |
| cal_timed_code | typ bal=16 code=0 sample 3 | 0 LSB | schematic |
| cal_timed_code | typ bal=16 code=15 sample 1 | 2 LSB | schematic |
| cal_timed_code | typ bal=16 code=15 sample 2 | 0 LSB | schematic |
| cal_timed_code | typ bal=16 code=15 sample 3 | 1 LSB | schematic |
| cal_timed_code | fast bal=16 code=0 sample 1 | 1 LSB | schematic |
| cal_timed_code | fast bal=16 code=0 sample 2 | 2 LSB | schematic |
| cal_timed_code | fast bal=16 code=0 sample 3 | 1 LSB | schematic |
| cal_timed_code | fast bal=16 code=15 sample 1 | 1 LSB | schematic |
| cal_timed_code | fast bal=16 code=15 sample 2 | 2 LSB | schematic |
| cal_timed_code | fast bal=16 code=15 sample 3 | 1 LSB | schematic |
| cal_timed_error | typ bal=16 code=0 sample 1 | 1.405 mV | schematic |
| cal_timed_error | typ bal=16 code=0 sample 2 | 0.697 mV | schematic |
| cal_timed_error | typ bal=16 code=0 sample 3 | 0.208 mV | schematic |
| cal_timed_error | typ bal=16 code=15 sample 1 | 2.863 mV | schematic |
| cal_timed_error | typ bal=16 code=15 sample 2 | 1.405 mV | schematic |
| cal_timed_error | typ bal=16 code=15 sample 3 | 0.482 mV | schematic |
| cal_timed_error | fast bal=16 code=0 sample 1 | 1.076 mV | schematic |
| cal_timed_error | fast bal=16 code=0 sample 2 | 1.176 mV | schematic |
| cal_timed_error | fast bal=16 code=0 sample 3 | 1.3 mV | schematic |
| cal_timed_error | fast bal=16 code=15 sample 1 | 8.027 mV | schematic |
| cal_timed_error | fast bal=16 code=15 sample 2 | 2.369 mV | schematic |
| cal_timed_error | fast bal=16 code=15 sample 3 | 4.228 mV | schematic |
