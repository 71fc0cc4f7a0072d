# ANCREL timed calibration over mismatch

Written by make cal-records from one signoff run of signoff/records/ancrel_cal.toml: cal_timed at typ and fast, three mismatch samples each, output codes 0 and 15, the pair offset 0.3 LSB above code 16; schematic blocks with the extracted core. CI runs the same bench at slow without mismatch.

`build/signoff/ancrel_cal/spec`: no table was written (the run failed before its end).
