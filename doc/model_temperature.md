# ANCREL model: error over temperature with the trim code held

Written by `make model-temperature` (scripts/model_temperature.py) from the model bench's typical-corner run folder build/records/model/spec/model/typ: the model's block runs of the generator with the DAC and of the loop (schematic blocks with the extracted core) repeated at each temperature at the typical process and 3.3 V, the trim code found by the model's settled search at 27 C (31) held at every temperature, and the model's VOUT at every code at no load and 500 uA against 1.2 V + code x 100 mV. Nothing here is a transistor-level run of the whole macro.

| temperature (C) | Iu (uA) | offset at trim 32 (mV) | trim step (mV) | offset left at the held code (mV) | worst error (mV) | at code |
|---|---|---|---|---|---|---|
| -40 | 0.8594 | -0.587 | 1.3012 | 0.714 | 0.80 | 15 |
| -10 | 0.9191 | -0.645 | 1.4362 | 0.791 | 0.88 | 15 |
| 27 | 0.9999 | -0.719 | 1.6114 | 0.893 | 0.98 | 15 |
| 55 | 1.0669 | -0.773 | 1.7494 | 0.976 | 1.08 | 15 |
| 85 | 1.1446 | -0.823 | 1.9022 | 1.079 | 1.19 | 15 |
