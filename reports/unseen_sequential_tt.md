# Unseen points of the flip-flops and latches, R tt

Written by `python -m acsent.clocked --unseen DFFHQNx1_ASAP7_75t_R DHLx1_ASAP7_75t_R` at 87bcc30 against build/lib/acsent_sequential_R_tt.lib, seed 20261222: every setup, hold and pulse-width table at random points off its index values against a direct search there, and every clock to output table against a direct run.


## Constraints

Constraints: 66 points, worst DFFHQNx1_ASAP7_75t_R D hold_rising - fall_constraint at 210.922 ps, 108.0826 ps: 18.449 ps against 19.114 ps (-0.666 ps), within 5 % or 2 ps

| error | points |
|---|---|
| 0 to 0.5 % | 35 |
| 0.5 to 1 % | 12 |
| 1 to 2 % | 11 |
| 2 to 3 % | 3 |
| 3 to 4 % | 2 |
| 4 to 5 % | 1 |
| 5 to 10 % | 1 |
| 10 % and over | 1 |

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
