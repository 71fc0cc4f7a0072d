# ANCREL modes at every corner

Written by make modes from one signoff sim of the benches vref_absent and late_vddl at typ, slow and fast, the extracted core and reference with schematic bod and shifters. CI runs each of their rows at the corner named in signoff/ancrel.toml.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Highest VOUT at code 15 with VREF held at 0 V or at 0.6 V, VDDH ramp and 500 uA phase included (R5, F5) | at most 2.7 | 1.6468 | V | slow tvref=1 vlow=0.6 | 1.3491 | 1.6468 | met on the schematic |
| One generator copy with VREF at 0 V: the start-up stays bounded (F5) | at most 1 | 0.54697 | uA | fast tvref=1 vlow=0 | 0.44198 | 0.54697 | met on the schematic |
| Highest ok with VREF at 0 V or 0.6 V, once VDDH is up (R5) | at most 0.1 | 1.2326e-06 | V | fast tvref=1 vlow=0.6 | 7.5534e-07 | 1.2326e-06 | met on the schematic |
| Highest PGOOD with VREF at 0 V or 0.6 V (R5) | at most 0.1 | 0.034988 | V | slow tvref=1 vlow=0.6 | 0.026033 | 0.034988 | met on the schematic |
| Highest VOUT at code 15 from a late VREF's arrival to calibration: the set value and the error limit (R5, F5) | at most 2.725 | 2.6996 | V | fast tvref=30u | 2.698 | 2.6996 | met on the schematic |
| PGOOD after VREF arrives 20 us after VDDH is up, the pgood_time limit (R5) | at most 80 | 59.616 | us | fast tvref=30u | 56.615 | 59.616 | met on the schematic |
| Settled VOUT error at code 15 after PGOOD, VREF 20 us late (R5) | at most 25 | 1.504 | mV | fast tvref=30u | 0.258 | 1.504 | met on the schematic |
| Highest PGOOD before calibration, VDDL 20 us after VDDH is up, sequencer from a random state (R4) | at most 0.1 | 0.033613 | V | slow | 0.024838 | 0.033613 | met on the schematic |
| PGOOD after VDDL arrives, the pgood_time limit (R4) | at most 80 | 57.81 | us | slow | 57.809 | 57.81 | met on the schematic |
| Settled VOUT error at code 8 after PGOOD, VDDL late (R4) | at most 25 | 1.372 | mV | fast | 0.521 | 1.372 | met on the schematic |
| VOUT error at code 8 before VDDL arrives: regulated on the forced trim 100000 (R4, reported) | no limit | -1.002 | mV | typ | -1.002 | -0.312 | measured on the schematic (stretch) |

| row | where | value | netlist |
|---|---|---|---|
| vout_without_vref | typ tvref=1 vlow=0 | 1.399 V | schematic |
| vout_without_vref | typ tvref=1 vlow=0.6 | 1.522 V | schematic |
| vout_without_vref | slow tvref=1 vlow=0 | 1.349 V | schematic |
| vout_without_vref | slow tvref=1 vlow=0.6 | 1.647 V | schematic |
| vout_without_vref | fast tvref=1 vlow=0 | 1.437 V | schematic |
| vout_without_vref | fast tvref=1 vlow=0.6 | 1.437 V | schematic |
| iu_without_vref | typ tvref=1 vlow=0 | 0.4927 uA | schematic |
| iu_without_vref | slow tvref=1 vlow=0 | 0.442 uA | schematic |
| iu_without_vref | fast tvref=1 vlow=0 | 0.547 uA | schematic |
| ok_vref_absent | typ tvref=1 vlow=0 | 9.643e-07 V | schematic |
| ok_vref_absent | typ tvref=1 vlow=0.6 | 9.626e-07 V | schematic |
| ok_vref_absent | slow tvref=1 vlow=0 | 7.556e-07 V | schematic |
| ok_vref_absent | slow tvref=1 vlow=0.6 | 7.553e-07 V | schematic |
| ok_vref_absent | fast tvref=1 vlow=0 | 1.232e-06 V | schematic |
| ok_vref_absent | fast tvref=1 vlow=0.6 | 1.233e-06 V | schematic |
| pgood_vref_absent | typ tvref=1 vlow=0 | 0.02603 V | schematic |
| pgood_vref_absent | typ tvref=1 vlow=0.6 | 0.02603 V | schematic |
| pgood_vref_absent | slow tvref=1 vlow=0 | 0.03499 V | schematic |
| pgood_vref_absent | slow tvref=1 vlow=0.6 | 0.03499 V | schematic |
| pgood_vref_absent | fast tvref=1 vlow=0 | 0.02704 V | schematic |
| pgood_vref_absent | fast tvref=1 vlow=0.6 | 0.0267 V | schematic |
| vref_late_vout | typ tvref=30u | 2.698 V | schematic |
| vref_late_vout | slow tvref=30u | 2.699 V | schematic |
| vref_late_vout | fast tvref=30u | 2.7 V | schematic |
| vref_late_pgood_time | typ tvref=30u | 56.72 us | schematic |
| vref_late_pgood_time | slow tvref=30u | 56.61 us | schematic |
| vref_late_pgood_time | fast tvref=30u | 59.62 us | schematic |
| vref_late_error | typ tvref=30u | 0.734 mV | schematic |
| vref_late_error | slow tvref=30u | 0.258 mV | schematic |
| vref_late_error | fast tvref=30u | 1.504 mV | schematic |
| late_vddl_pgood_low | typ | 0.02484 V | schematic |
| late_vddl_pgood_low | slow | 0.03361 V | schematic |
| late_vddl_pgood_low | fast | 0.02592 V | schematic |
| late_vddl_pgood_time | typ | 57.81 us | schematic |
| late_vddl_pgood_time | slow | 57.81 us | schematic |
| late_vddl_pgood_time | fast | 57.81 us | schematic |
| late_vddl_error | typ | 0.704 mV | schematic |
| late_vddl_error | slow | 0.521 mV | schematic |
| late_vddl_error | fast | 1.372 mV | schematic |
| late_vddl_untrimmed | typ | -1.002 mV | schematic |
| late_vddl_untrimmed | slow | -0.312 mV | schematic |
| late_vddl_untrimmed | fast | -0.451 mV | schematic |
