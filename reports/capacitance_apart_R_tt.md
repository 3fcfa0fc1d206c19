# Pin capacitance against the timed paths

Made by `python -m acsent.capacitance_sweep build/lib/acsent_R_tt.lib --workers 6 --apart --designs chain adder4 control inverters_fanout4 nands_fanout4 mixed_fanout4 inverters_fanout1 nands_fanout1 inverters_fanout16 nands_fanout16 inverters_fanout32 nands_fanout32` at commit 58f052c-dirty.

The rise_capacitance of every input pin in each library multiplied by one factor and its fall_capacitance by another, each from 0.60 to 1.60 in steps of 0.05, and its capacitance the larger of the two; the worst paths of each design timed again in OpenSTA under their sensitising states, against one ngspice run of each path, which the pin capacitance does not move. A design holds at a factor when every path edge is within 10 % of ngspice.

## acsent_R_tt

| design | error at 1.00 rise, 1.00 fall | pairs within 10 % | least worst error |
|---|---|---|---|
| chain | -2.08 % to +3.17 % | 321 of 441 | 2.62 % at 0.95 rise, 1.00 fall |
| inverters_fanout4 from 10 ps | -8.95 % to -7.30 % | 153 of 441 | 1.42 % at 1.15 rise, 1.05 fall |
| inverters_fanout4 from 150 ps | -4.88 % to -3.46 % | 156 of 441 | 1.52 % at 1.05 rise, 1.10 fall |
| nands_fanout4 from 10 ps | -9.93 % to -6.79 % | 163 of 441 | 1.67 % at 1.00 rise, 1.25 fall |
| nands_fanout4 from 150 ps | -6.73 % to -4.65 % | 171 of 441 | 1.61 % at 1.05 rise, 1.10 fall |
| mixed_fanout4 from 10 ps | -5.91 % to +0.26 % | 150 of 441 | 1.82 % at 0.85 rise, 1.25 fall |
| mixed_fanout4 from 150 ps | -3.84 % to +1.63 % | 182 of 441 | 2.26 % at 0.70 rise, 1.40 fall |
| adder4 | -0.52 % to +3.44 % | 164 of 441 | 1.00 % at 0.90 rise, 1.05 fall |
| adder4 with SPEF | +4.54 % to +6.36 % | 226 of 441 | 0.62 % at 0.70 rise, 0.90 fall |
| control | +0.19 % to +4.02 % | 183 of 441 | 1.83 % at 0.90 rise, 1.00 fall |
| inverters_fanout1 from 150 ps | +4.57 % to +5.51 % | 181 of 441 | 0.63 % at 0.95 rise, 0.80 fall |
| inverters_fanout1 from 320 ps | +5.10 % to +6.74 % | 165 of 441 | 0.73 % at 0.95 rise, 0.75 fall |
| nands_fanout1 from 150 ps | +3.42 % to +4.59 % | 208 of 441 | 0.58 % at 0.85 rise, 0.95 fall |
| nands_fanout1 from 320 ps | +4.32 % to +5.06 % | 193 of 441 | 0.74 % at 0.95 rise, 0.85 fall |
| inverters_fanout4 from 320 ps | -3.90 % to -2.42 % | 140 of 441 | 0.80 % at 1.05 rise, 1.05 fall |
| nands_fanout4 from 320 ps | -5.39 % to -3.89 % | 163 of 441 | 0.90 % at 1.10 rise, 1.05 fall |
| mixed_fanout4 from 320 ps | -3.15 % to +1.95 % | 187 of 441 | 2.56 % at 1.45 rise, 0.60 fall |
| inverters_fanout16 from 10 ps | -15.49 % to -13.95 % | 134 of 441 | 1.38 % at 1.25 rise, 1.10 fall |
| inverters_fanout16 from 150 ps | -12.90 % to -11.42 % | 145 of 441 | 1.20 % at 1.15 rise, 1.20 fall |
| inverters_fanout16 from 320 ps | -11.14 % to -9.63 % | 151 of 441 | 0.75 % at 1.15 rise, 1.15 fall |
| nands_fanout16 from 10 ps | -15.80 % to -14.07 % | 136 of 441 | 1.88 % at 1.15 rise, 1.20 fall |
| nands_fanout16 from 150 ps | -14.34 % to -12.77 % | 150 of 441 | 1.22 % at 1.15 rise, 1.20 fall |
| nands_fanout16 from 320 ps | -12.71 % to -11.19 % | 155 of 441 | 1.27 % at 1.20 rise, 1.15 fall |
| inverters_fanout32 from 10 ps | -16.96 % to -15.58 % | 126 of 441 | 1.05 % at 1.20 rise, 1.20 fall |
| inverters_fanout32 from 150 ps | -15.80 % to -14.45 % | 133 of 441 | 0.81 % at 1.20 rise, 1.20 fall |
| inverters_fanout32 from 320 ps | -14.18 % to -12.86 % | 146 of 441 | 1.37 % at 1.20 rise, 1.15 fall |
| nands_fanout32 from 10 ps | -17.20 % to -15.61 % | 131 of 441 | 0.98 % at 1.15 rise, 1.25 fall |
| nands_fanout32 from 150 ps | -16.59 % to -15.02 % | 138 of 441 | 0.86 % at 1.15 rise, 1.25 fall |
| nands_fanout32 from 320 ps | -15.52 % to -14.06 % | 145 of 441 | 1.00 % at 1.20 rise, 1.20 fall |

Pairs at which every design holds: 0 of 441; least worst error over them 10.87 % at 1.15 rise, 1.05 fall.

Wall time 362 s.
