Made by `python scripts/fax1_cost.py` at commit 50c7792.

FAx1_ASAP7_75t_R A to SN with B=1 and CI=1, both outputs loaded alike, on the kit's 7 by 7 grid, one ngspice thread, with the step control of characterisation.

| points | timepoints | CPU (s) | CPU a point (s) | CPU a timepoint (ms) |
|---|---|---|---|---|
| 49 | 15745 | 30.0 | 0.61 | 1.91 |
