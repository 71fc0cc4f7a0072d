# ANCREL power-up over mismatch

Written by make power-up-samples from one signoff run of signoff/records/ancrel_power_up.toml: power_up at typ, slow and fast, three mismatch samples each; the extracted core and reference with schematic bod and shifters. CI runs the same bench at every corner without mismatch.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Whole circuit with its sequencer, after power-up and after a brown-out: codes 8, 15 at 500 uA, and 0 | at most 25 | 8.14 | mV | slow sample 1 | 0.41 | 8.14 | met on the schematic |
| Power-good after a 10 us supply ramp, code 8 | at most 80 | 66.61 | us | slow sample 2 | 65.109 | 66.61 | met on the schematic |
| Output within 1% of its code-8 value after a 10 us supply ramp | at most 80 | 57.735 | us | slow sample 3 | 55.435 | 57.735 | met on the schematic |

| row | where | value | netlist |
|---|---|---|---|
| regulation | typ sample 1 | 4.14 mV | schematic |
| regulation | typ sample 2 | 1.22 mV | schematic |
| regulation | typ sample 3 | 3.66 mV | schematic |
| regulation | slow sample 1 | 8.14 mV | schematic |
| regulation | slow sample 2 | 2.12 mV | schematic |
| regulation | slow sample 3 | 3.36 mV | schematic |
| regulation | fast sample 1 | 3.33 mV | schematic |
| regulation | fast sample 2 | 0.41 mV | schematic |
| regulation | fast sample 3 | 2.73 mV | schematic |
| pgood_time | typ sample 1 | 65.11 us | schematic |
| pgood_time | typ sample 2 | 65.21 us | schematic |
| pgood_time | typ sample 3 | 65.11 us | schematic |
| pgood_time | slow sample 1 | 66.51 us | schematic |
| pgood_time | slow sample 2 | 66.61 us | schematic |
| pgood_time | slow sample 3 | 66.51 us | schematic |
| pgood_time | fast sample 1 | 65.91 us | schematic |
| pgood_time | fast sample 2 | 66.21 us | schematic |
| pgood_time | fast sample 3 | 65.91 us | schematic |
| startup_settle | typ sample 1 | 55.74 us | schematic |
| startup_settle | typ sample 2 | 55.81 us | schematic |
| startup_settle | typ sample 3 | 55.44 us | schematic |
| startup_settle | slow sample 1 | 57.58 us | schematic |
| startup_settle | slow sample 2 | 57.48 us | schematic |
| startup_settle | slow sample 3 | 57.73 us | schematic |
| startup_settle | fast sample 1 | 56.28 us | schematic |
| startup_settle | fast sample 2 | 56.55 us | schematic |
| startup_settle | fast sample 3 | 56.03 us | schematic |
