# Unseen points of the flip-flops and latches, R tt

Written by `python -m acsent.clocked --unseen DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R` at 522d9b7-dirty against build/lib/acsent_sequential_R_tt.lib, seed 20261222: every setup, hold and pulse-width table at random points off its index values, and every setup and hold table at 320 ps data and 80 ps clock, against a direct search there from a running clock's start, with a stopped clock's start searched where it fails at that answer, and every clock to output table against a direct run.


## Constraints

Constraints: 74 points, worst DHLx1_ASAP7_75t_R CLK min_pulse_width (D) rise_constraint at 214.822 ps: 69.001 ps against 70.158 ps (-1.157 ps), within 5 % or 2 ps

| error | points |
|---|---|
| 0 to 0.5 % | 40 |
| 0.5 to 1 % | 15 |
| 1 to 2 % | 12 |
| 2 to 3 % | 2 |
| 3 to 4 % | 3 |
| 4 to 5 % | 1 |
| 5 to 10 % | 1 |
| 10 % and over | 0 |

At the fixed points, the direct search from a running clock's start, the stopped clock's start searched where it fails at that answer, and the larger against the written value:

| cell | arc | when | table | data / clock slew | written | running | stopped | error |
|---|---|---|---|---|---|---|---|---|
| DFFHQNx1_ASAP7_75t_R | D hold_rising | - | rise_constraint | 320 / 80 ps | -17.21 ps | -17.19 ps | passes at the other's value | -0.03 ps |
| DFFHQNx1_ASAP7_75t_R | D hold_rising | - | fall_constraint | 320 / 80 ps | 10.95 ps | 10.95 ps | passes at the other's value | +0.00 ps |
| DFFHQNx1_ASAP7_75t_R | D setup_rising | - | rise_constraint | 320 / 80 ps | 26.06 ps | 26.06 ps | passes at the other's value | +0.00 ps |
| DFFHQNx1_ASAP7_75t_R | D setup_rising | - | fall_constraint | 320 / 80 ps | 21.13 ps | 21.13 ps | passes at the other's value | +0.00 ps |
| DHLx1_ASAP7_75t_R | D hold_falling | - | rise_constraint | 320 / 80 ps | -11.77 ps | -11.77 ps | passes at the other's value | +0.00 ps |
| DHLx1_ASAP7_75t_R | D hold_falling | - | fall_constraint | 320 / 80 ps | -28.78 ps | -28.82 ps | passes at the other's value | +0.03 ps |
| DHLx1_ASAP7_75t_R | D setup_falling | - | rise_constraint | 320 / 80 ps | 19.06 ps | 18.76 ps | 19.06 ps | -0.00 ps |
| DHLx1_ASAP7_75t_R | D setup_falling | - | fall_constraint | 320 / 80 ps | 39.94 ps | 39.94 ps | passes at the other's value | +0.00 ps |

## Delays

Delays: 72 points, worst DHLx1_ASAP7_75t_R Q combinational - cell_fall at 211.493 ps, 20.2778 ps: 129.470 ps against 130.147 ps (-0.678 ps), within 5 % or 2 ps

| error | points |
|---|---|
| 0 to 0.5 % | 70 |
| 0.5 to 1 % | 2 |
| 1 to 2 % | 0 |
| 2 to 3 % | 0 |
| 3 to 4 % | 0 |
| 4 to 5 % | 0 |
| 5 to 10 % | 0 |
| 10 % and over | 0 |
