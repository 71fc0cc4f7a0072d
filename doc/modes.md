# ANCREL modes at every corner

Written by make modes from one signoff sim of the benches vref_absent and late_vddl at typ, slow and fast, schematic blocks with the extracted core. CI runs each of their rows at the corner named in signoff/ancrel.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest VOUT at code 15 with VREF held at 0 V or at 0.6 V, VDDH ramp and 500 uA phase included (R5, F5) | at most 2.7 | 1.9476 | V | slow tvref=1 vlow=0.6 | 1.3671 | 1.9476 | met on the schematic |
| One generator copy with VREF at 0 V: the start-up stays bounded (F5) | at most 1 | 0.70986 | uA | fast tvref=1 vlow=0 | 0.59101 | 0.70986 | met on the schematic |
| Highest ok with VREF at 0 V or 0.6 V, once VDDH is up (R5) | at most 0.1 | 1.2476e-06 | V | fast tvref=1 vlow=0.6 | 7.7948e-07 | 1.2476e-06 | met on the schematic |
| Highest PGOOD with VREF at 0 V or 0.6 V (R5) | at most 0.1 | 0.034468 | V | slow tvref=1 vlow=0.6 | 0.026021 | 0.034468 | met on the schematic |
| Highest VOUT at code 15 from a late VREF's arrival to calibration: the set value and the error limit (R5, F5) | at most 2.725 | 2.852 | V | slow tvref=30u | 2.6984 | 2.852 | missed on the schematic |
| PGOOD after VREF arrives 20 us after VDDH is up, the pgood_time limit (R5) | at most 80 | 57.711 | us | fast tvref=30u | 56.509 | 57.711 | met on the schematic |
| Settled VOUT error at code 15 after PGOOD, VREF 20 us late (R5) | at most 25 | 3.611 | mV | typ tvref=30u | 0.279 | 3.611 | met on the schematic |
| Highest PGOOD before calibration, VDDL 20 us after VDDH is up, sequencer from a random state (R4) | at most 0.1 | 0.033393 | V | slow | 0.024838 | 0.033393 | met on the schematic |
| PGOOD after VDDL arrives, the pgood_time limit (R4) | at most 80 | 57.904 | us | slow | 57.904 | 57.904 | met on the schematic |
| Settled VOUT error at code 8 after PGOOD, VDDL late (R4) | at most 25 | 3.093 | mV | slow | 0.441 | 3.093 | met on the schematic |
| VOUT error at code 8 before VDDL arrives: regulated on the forced trim 100000 (R4, reported) | no limit | -1.192 | mV | typ | -1.591 | 0.705 | measured on the schematic (stretch) |

| row | where | value | netlist |
|---|---|---|---|
| vout_without_vref | typ tvref=1 vlow=0 | 1.428 V | schematic |
| vout_without_vref | typ tvref=1 vlow=0.6 | 1.72 V | schematic |
| vout_without_vref | slow tvref=1 vlow=0 | 1.367 V | schematic |
| vout_without_vref | slow tvref=1 vlow=0.6 | 1.948 V | schematic |
| vout_without_vref | fast tvref=1 vlow=0 | 1.478 V | schematic |
| vout_without_vref | fast tvref=1 vlow=0.6 | 1.478 V | schematic |
| iu_without_vref | typ tvref=1 vlow=0 | 0.6468 uA | schematic |
| iu_without_vref | slow tvref=1 vlow=0 | 0.591 uA | schematic |
| iu_without_vref | fast tvref=1 vlow=0 | 0.7099 uA | schematic |
| ok_vref_absent | typ tvref=1 vlow=0 | 9.805e-07 V | schematic |
| ok_vref_absent | typ tvref=1 vlow=0.6 | 9.812e-07 V | schematic |
| ok_vref_absent | slow tvref=1 vlow=0 | 7.804e-07 V | schematic |
| ok_vref_absent | slow tvref=1 vlow=0.6 | 7.795e-07 V | schematic |
| ok_vref_absent | fast tvref=1 vlow=0 | 1.247e-06 V | schematic |
| ok_vref_absent | fast tvref=1 vlow=0.6 | 1.248e-06 V | schematic |
| pgood_vref_absent | typ tvref=1 vlow=0 | 0.02602 V | schematic |
| pgood_vref_absent | typ tvref=1 vlow=0.6 | 0.02602 V | schematic |
| pgood_vref_absent | slow tvref=1 vlow=0 | 0.03447 V | schematic |
| pgood_vref_absent | slow tvref=1 vlow=0.6 | 0.03447 V | schematic |
| pgood_vref_absent | fast tvref=1 vlow=0 | 0.027 V | schematic |
| pgood_vref_absent | fast tvref=1 vlow=0.6 | 0.02673 V | schematic |
| vref_late_vout | typ tvref=30u | 2.698 V | schematic |
| vref_late_vout | slow tvref=30u | 2.852 V | schematic |
| vref_late_vout | fast tvref=30u | 2.699 V | schematic |
| vref_late_pgood_time | typ tvref=30u | 56.51 us | schematic |
| vref_late_pgood_time | slow tvref=30u | 56.51 us | schematic |
| vref_late_pgood_time | fast tvref=30u | 57.71 us | schematic |
| vref_late_error | typ tvref=30u | 3.611 mV | schematic |
| vref_late_error | slow tvref=30u | 3.204 mV | schematic |
| vref_late_error | fast tvref=30u | 0.279 mV | schematic |
| late_vddl_pgood_low | typ | 0.02484 V | schematic |
| late_vddl_pgood_low | slow | 0.03339 V | schematic |
| late_vddl_pgood_low | fast | 0.02592 V | schematic |
| late_vddl_pgood_time | typ | 57.9 us | schematic |
| late_vddl_pgood_time | slow | 57.9 us | schematic |
| late_vddl_pgood_time | fast | 57.9 us | schematic |
| late_vddl_error | typ | 0.675 mV | schematic |
| late_vddl_error | slow | 3.093 mV | schematic |
| late_vddl_error | fast | 0.441 mV | schematic |
| late_vddl_untrimmed | typ | -1.192 mV | schematic |
| late_vddl_untrimmed | slow | 0.705 mV | schematic |
| late_vddl_untrimmed | fast | -1.591 mV | schematic |
