# Pin capacitance against the timed paths

Made by `python -m acsent.capacitance_sweep build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --workers 6 --apart --designs inverters_fanout1 inverters_fanout16` at commit 58f052c-dirty.

The rise_capacitance of every input pin in each library multiplied by one factor and its fall_capacitance by another, each from 0.60 to 1.60 in steps of 0.05, and its capacitance the larger of the two; the worst paths of each design timed again in OpenSTA under their sensitising states, against one ngspice run of each path, which the pin capacitance does not move. A design holds at a factor when every path edge is within 10 % of ngspice.

## acsent_R_tt

| design | error at 1.00 rise, 1.00 fall | pairs within 10 % | least worst error |
|---|---|---|---|
| inverters_fanout1 from 150 ps | +4.57 % to +5.51 % | 181 of 441 | 0.63 % at 0.95 rise, 0.80 fall |
| inverters_fanout1 from 320 ps | +5.10 % to +6.74 % | 165 of 441 | 0.73 % at 0.95 rise, 0.75 fall |
| inverters_fanout16 from 10 ps | -15.49 % to -13.95 % | 134 of 441 | 1.38 % at 1.25 rise, 1.10 fall |
| inverters_fanout16 from 150 ps | -12.90 % to -11.42 % | 145 of 441 | 1.20 % at 1.15 rise, 1.20 fall |
| inverters_fanout16 from 320 ps | -11.14 % to -9.63 % | 151 of 441 | 0.75 % at 1.15 rise, 1.15 fall |

Pairs at which every design holds: 2 of 441 (1.10 rise, 1.05 fall; 1.15 rise, 1.00 fall); least worst error over them 9.73 % at 1.15 rise, 1.00 fall.

## acsent_L_tt

| design | error at 1.00 rise, 1.00 fall | pairs within 10 % | least worst error |
|---|---|---|---|
| inverters_fanout1 from 150 ps | +6.74 % to +9.01 % | 145 of 441 | 0.76 % at 0.90 rise, 0.75 fall |
| inverters_fanout1 from 320 ps | +6.52 % to +10.22 % | 135 of 441 | 0.35 % at 0.90 rise, 0.75 fall |
| inverters_fanout16 from 10 ps | -13.10 % to -11.84 % | 132 of 441 | 1.05 % at 1.20 rise, 1.10 fall |
| inverters_fanout16 from 150 ps | -10.78 % to -9.58 % | 148 of 441 | 1.40 % at 1.15 rise, 1.10 fall |
| inverters_fanout16 from 320 ps | -9.79 % to -8.58 % | 140 of 441 | 0.69 % at 1.15 rise, 1.10 fall |

Pairs at which every design holds: 0 of 441; least worst error over them 11.22 % at 1.10 rise, 0.95 fall.

## acsent_SL_tt

| design | error at 1.00 rise, 1.00 fall | pairs within 10 % | least worst error |
|---|---|---|---|
| inverters_fanout1 from 150 ps | +7.78 % to +11.88 % | 121 of 441 | 0.82 % at 0.90 rise, 0.70 fall |
| inverters_fanout1 from 320 ps | +6.81 % to +14.53 % | 99 of 441 | 0.57 % at 1.00 rise, 0.60 fall |
| inverters_fanout16 from 10 ps | -11.45 % to -10.33 % | 133 of 441 | 1.00 % at 1.15 rise, 1.10 fall |
| inverters_fanout16 from 150 ps | -9.53 % to -8.30 % | 140 of 441 | 1.43 % at 1.15 rise, 1.10 fall |
| inverters_fanout16 from 320 ps | -8.62 % to -7.40 % | 138 of 441 | 0.96 % at 1.15 rise, 1.05 fall |

Pairs at which every design holds: 0 of 441; least worst error over them 13.19 % at 1.20 rise, 0.80 fall.

Wall time 148 s.
