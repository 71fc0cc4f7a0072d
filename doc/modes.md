# ANCREL modes at every corner

Written by make modes from one signoff sim of the benches vref_absent and late_vddl at typ, slow and fast, the extracted core and reference with schematic bod and shifters. CI runs each of their rows at the corner named in signoff/ancrel.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest VOUT at code 15 with VREF held at 0 V or at 0.6 V, VDDH ramp and 500 uA phase included (R5, F5) | at most 2.7 | 1.6386 | V | slow tvref=1 vlow=0.6 | 1.3881 | 1.6386 | met on the schematic |
| One generator copy with VREF at 0 V: the start-up stays bounded (F5) | at most 1 | 0.55115 | uA | fast tvref=1 vlow=0 | 0.44725 | 0.55115 | met on the schematic |
| Highest ok with VREF at 0 V or 0.6 V, once VDDH is up (R5) | at most 0.1 | 1.2521e-06 | V | fast tvref=1 vlow=0.6 | 7.8315e-07 | 1.2521e-06 | met on the schematic |
| Highest PGOOD with VREF at 0 V or 0.6 V (R5) | at most 0.1 | 0.034988 | V | slow tvref=1 vlow=0.6 | 0.026033 | 0.034988 | met on the schematic |
| Highest VOUT at code 15 from a late VREF's arrival to calibration: the set value and the error limit (R5, F5) | at most 2.725 | 2.6987 | V | fast tvref=30u | 2.6954 | 2.6987 | met on the schematic |
| PGOOD after VREF arrives 20 us after VDDH is up, the pgood_time limit (R5) | at most 80 | 59.816 | us | fast tvref=30u | 56.615 | 59.816 | met on the schematic |
| Settled VOUT error at code 15 after PGOOD, VREF 20 us late (R5) | at most 25 | 1.526 | mV | fast tvref=30u | 0.362 | 1.526 | met on the schematic |
| Highest PGOOD before calibration, VDDL 20 us after VDDH is up, sequencer from a random state (R4) | at most 0.1 | 0.033609 | V | slow | 0.024838 | 0.033609 | met on the schematic |
| PGOOD after VDDL arrives, the pgood_time limit (R4) | at most 80 | 57.81 | us | slow | 57.809 | 57.81 | met on the schematic |
| Settled VOUT error at code 8 after PGOOD, VDDL late (R4) | at most 25 | 1.361 | mV | fast | 0.476 | 1.361 | met on the schematic |
| VOUT error at code 8 before VDDL arrives: regulated on the forced trim 100000 (R4, reported) | no limit | -3.083 | mV | typ | -3.083 | -2.321 | measured on the schematic (stretch) |

| row | where | value | netlist |
|---|---|---|---|
| vout_without_vref | typ tvref=1 vlow=0 | 1.45 V | schematic |
| vout_without_vref | typ tvref=1 vlow=0.6 | 1.508 V | schematic |
| vout_without_vref | slow tvref=1 vlow=0 | 1.388 V | schematic |
| vout_without_vref | slow tvref=1 vlow=0.6 | 1.639 V | schematic |
| vout_without_vref | fast tvref=1 vlow=0 | 1.499 V | schematic |
| vout_without_vref | fast tvref=1 vlow=0.6 | 1.499 V | schematic |
| iu_without_vref | typ tvref=1 vlow=0 | 0.4972 uA | schematic |
| iu_without_vref | slow tvref=1 vlow=0 | 0.4473 uA | schematic |
| iu_without_vref | fast tvref=1 vlow=0 | 0.5511 uA | schematic |
| ok_vref_absent | typ tvref=1 vlow=0 | 9.881e-07 V | schematic |
| ok_vref_absent | typ tvref=1 vlow=0.6 | 9.849e-07 V | schematic |
| ok_vref_absent | slow tvref=1 vlow=0 | 7.834e-07 V | schematic |
| ok_vref_absent | slow tvref=1 vlow=0.6 | 7.831e-07 V | schematic |
| ok_vref_absent | fast tvref=1 vlow=0 | 1.251e-06 V | schematic |
| ok_vref_absent | fast tvref=1 vlow=0.6 | 1.252e-06 V | schematic |
| pgood_vref_absent | typ tvref=1 vlow=0 | 0.02603 V | schematic |
| pgood_vref_absent | typ tvref=1 vlow=0.6 | 0.02603 V | schematic |
| pgood_vref_absent | slow tvref=1 vlow=0 | 0.03499 V | schematic |
| pgood_vref_absent | slow tvref=1 vlow=0.6 | 0.03499 V | schematic |
| pgood_vref_absent | fast tvref=1 vlow=0 | 0.02698 V | schematic |
| pgood_vref_absent | fast tvref=1 vlow=0.6 | 0.0267 V | schematic |
| vref_late_vout | typ tvref=30u | 2.695 V | schematic |
| vref_late_vout | slow tvref=30u | 2.697 V | schematic |
| vref_late_vout | fast tvref=30u | 2.699 V | schematic |
| vref_late_pgood_time | typ tvref=30u | 56.72 us | schematic |
| vref_late_pgood_time | slow tvref=30u | 56.61 us | schematic |
| vref_late_pgood_time | fast tvref=30u | 59.82 us | schematic |
| vref_late_error | typ tvref=30u | 0.851 mV | schematic |
| vref_late_error | slow tvref=30u | 0.362 mV | schematic |
| vref_late_error | fast tvref=30u | 1.526 mV | schematic |
| late_vddl_pgood_low | typ | 0.02484 V | schematic |
| late_vddl_pgood_low | slow | 0.03361 V | schematic |
| late_vddl_pgood_low | fast | 0.026 V | schematic |
| late_vddl_pgood_time | typ | 57.81 us | schematic |
| late_vddl_pgood_time | slow | 57.81 us | schematic |
| late_vddl_pgood_time | fast | 57.81 us | schematic |
| late_vddl_error | typ | 0.81 mV | schematic |
| late_vddl_error | slow | 0.476 mV | schematic |
| late_vddl_error | fast | 1.361 mV | schematic |
| late_vddl_untrimmed | typ | -3.083 mV | schematic |
| late_vddl_untrimmed | slow | -2.654 mV | schematic |
| late_vddl_untrimmed | fast | -2.321 mV | schematic |
