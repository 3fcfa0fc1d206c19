# Design power at TT

Made by `python -m acsent.design_power --workers 4 --report build/reports/design_power_tt.md build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib` at commit 3f15f38-dirty.

INVx1 of each library's flavour carries its smallest and its largest index load, and its input is a square wave of 4000 ps period with 20 ps edges. OpenSTA's `report_power` of the instance at that activity (two transitions a period of a virtual clock, duty 0.5) is compared with ngspice's average VDD supply power over 2 whole cycles, within 5 %. The mapped adder4 runs in ngspice through 40 random input vectors after the first (seed 1), each held 500 ps with 20 ps edges and 2.88 fF on every output. OpenSTA reads the activity of every pin from the run's VCD, and its total is compared with the run's average VDD supply power, within 10 %.

| library | cell | slew (ps) | load (fF) | period (ps) | internal (uW) | switching (uW) | leakage (uW) | OpenSTA (uW) | ngspice (uW) | error (%) |
|---|---|---|---|---|---|---|---|---|---|---|
| acsent_R_tt.lib | INVx1_ASAP7_75t_R | 20 | 0.72 | 4000 | 0.04132 | 0.0882 | 3.6528e-05 | 0.12956 | 0.12993 | -0.29 |
| acsent_R_tt.lib | INVx1_ASAP7_75t_R | 20 | 46.08 | 4000 | 0.056415 | 5.6448 | 3.6528e-05 | 5.7013 | 5.7012 | +0.00 |
| acsent_L_tt.lib | INVx1_ASAP7_75t_L | 20 | 0.72 | 4000 | 0.047635 | 0.0882 | 0.00033746 | 0.13617 | 0.13675 | -0.42 |
| acsent_L_tt.lib | INVx1_ASAP7_75t_L | 20 | 46.08 | 4000 | 0.05769 | 5.6448 | 0.00033746 | 5.7028 | 5.7028 | +0.00 |
| acsent_SL_tt.lib | INVx1_ASAP7_75t_SL | 20 | 0.72 | 4000 | 0.070015 | 0.0882 | 0.0034572 | 0.16167 | 0.16273 | -0.65 |
| acsent_SL_tt.lib | INVx1_ASAP7_75t_SL | 20 | 46.08 | 4000 | 0.060883 | 5.6448 | 0.0034572 | 5.7091 | 5.708 | +0.02 |

| library | design | pins annotated | toggles | internal (uW) | switching (uW) | leakage (uW) | OpenSTA (uW) | ngspice (uW) | error (%) |
|---|---|---|---|---|---|---|---|---|---|
| acsent_R_tt.lib | adder4 with SPEF | 62 of 62 | 546 | 4.1334 | 18.899 | 0.0011982 | 23.033 | 24.171 | -4.71 |
| acsent_L_tt.lib | adder4 with SPEF | 62 of 62 | 556 | 4.7764 | 19.447 | 0.010892 | 24.234 | 25.201 | -3.84 |
| acsent_SL_tt.lib | adder4 with SPEF | 62 of 62 | 556 | 6.0606 | 19.657 | 0.11143 | 25.829 | 27.261 | -5.25 |

9 ngspice runs, 33621 timepoints, wall time 24 s.

PASS: every cell within 5 % and every design within 10 % of ngspice's supply power, every pin of each design annotated from its VCD
