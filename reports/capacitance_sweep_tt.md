# Pin capacitance against the timed paths

Made by `python -m acsent.capacitance_sweep build/lib/acsent_R_tt.lib build/lib/acsent_L_tt.lib build/lib/acsent_SL_tt.lib --workers 6 --designs chain adder4 control inverters_fanout4 nands_fanout4 mixed_fanout4 inverters_fanout1 nands_fanout1 inverters_fanout8 nands_fanout8 inverters_fanout16 nands_fanout16 inverters_fanout32 nands_fanout32` at commit 7815dc1-dirty.

The capacitance, rise_capacitance and fall_capacitance of every input pin in each library, multiplied by one factor from 0.60 to 1.60 in steps of 0.02; the worst paths of each design timed again in OpenSTA under their sensitising states, against one ngspice run of each path, which the pin capacitance does not move. A design holds at a factor when every path edge is within 10 % of ngspice.

## acsent_R_tt

| design | in the gate | error at 1.00 | factors within 10 % | least worst error |
|---|---|---|---|---|
| chain | yes | -2.08 % to +3.17 % | 0.60 to 1.28 | 2.62 % at 0.96 |
| inverters_fanout4 from 10 ps | yes | -8.95 % to -7.30 % | 1.00 to 1.22 | 1.45 % at 1.12 |
| inverters_fanout4 from 150 ps | yes | -4.88 % to -3.46 % | 0.94 to 1.20 | 1.10 % at 1.06 |
| nands_fanout4 from 10 ps | yes | -9.93 % to -6.79 % | 1.00 to 1.22 | 1.93 % at 1.12 |
| nands_fanout4 from 150 ps | yes | -6.73 % to -4.65 % | 0.96 to 1.22 | 1.52 % at 1.08 |
| mixed_fanout4 from 10 ps | yes | -5.91 % to +0.26 % | 0.94 to 1.14 | 3.65 % at 1.04 |
| mixed_fanout4 from 150 ps | yes | -3.84 % to +1.63 % | 0.90 to 1.14 | 2.79 % at 1.02 |
| adder4 | yes | -0.52 % to +3.44 % | 0.80 to 1.12 | 2.34 % at 0.96 |
| adder4 with SPEF | yes | +4.54 % to +6.36 % | 0.60 to 1.14 | 0.77 % at 0.78 |
| control | yes | +0.19 % to +4.02 % | 0.80 to 1.10 | 2.03 % at 0.96 |
| inverters_fanout1 from 150 ps | no | +4.57 % to +5.51 % | 0.68 to 1.08 | 0.83 % at 0.88 |
| inverters_fanout1 from 320 ps | no | +5.10 % to +6.74 % | 0.66 to 1.06 | 1.01 % at 0.86 |
| nands_fanout1 from 150 ps | no | +3.42 % to +4.59 % | 0.70 to 1.12 | 0.95 % at 0.90 |
| nands_fanout1 from 320 ps | no | +4.32 % to +5.06 % | 0.66 to 1.10 | 0.74 % at 0.88 |
| inverters_fanout4 from 320 ps | no | -3.90 % to -2.42 % | 0.92 to 1.18 | 1.39 % at 1.06 |
| nands_fanout4 from 320 ps | no | -5.39 % to -3.89 % | 0.94 to 1.22 | 1.20 % at 1.08 |
| mixed_fanout4 from 320 ps | no | -3.15 % to +1.95 % | 0.88 to 1.14 | 3.11 % at 1.02 |
| inverters_fanout8 from 10 ps | no | -12.96 % to -11.36 % | 1.04 to 1.26 | 0.98 % at 1.16 |
| inverters_fanout8 from 150 ps | no | -9.27 % to -7.76 % | 1.00 to 1.24 | 1.10 % at 1.12 |
| inverters_fanout8 from 320 ps | no | -7.82 % to -6.49 % | 0.98 to 1.24 | 1.29 % at 1.10 |
| nands_fanout8 from 10 ps | no | -13.42 % to -11.21 % | 1.06 to 1.26 | 1.26 % at 1.16 |
| nands_fanout8 from 150 ps | no | -10.83 % to -8.99 % | 1.02 to 1.26 | 1.06 % at 1.14 |
| nands_fanout8 from 320 ps | no | -9.51 % to -8.04 % | 1.00 to 1.26 | 1.52 % at 1.12 |
| inverters_fanout16 from 10 ps | no | -15.49 % to -13.95 % | 1.08 to 1.30 | 1.30 % at 1.18 |
| inverters_fanout16 from 150 ps | no | -12.90 % to -11.42 % | 1.06 to 1.28 | 1.41 % at 1.16 |
| inverters_fanout16 from 320 ps | no | -11.14 % to -9.63 % | 1.02 to 1.28 | 1.39 % at 1.16 |
| nands_fanout16 from 10 ps | no | -15.80 % to -14.07 % | 1.08 to 1.30 | 1.67 % at 1.18 |
| nands_fanout16 from 150 ps | no | -14.34 % to -12.77 % | 1.06 to 1.30 | 1.01 % at 1.18 |
| nands_fanout16 from 320 ps | no | -12.71 % to -11.19 % | 1.04 to 1.28 | 1.30 % at 1.16 |
| inverters_fanout32 from 10 ps | no | -16.96 % to -15.58 % | 1.10 to 1.30 | 1.05 % at 1.20 |
| inverters_fanout32 from 150 ps | no | -15.80 % to -14.45 % | 1.08 to 1.30 | 0.81 % at 1.20 |
| inverters_fanout32 from 320 ps | no | -14.18 % to -12.86 % | 1.06 to 1.30 | 1.11 % at 1.18 |
| nands_fanout32 from 10 ps | no | -17.20 % to -15.61 % | 1.10 to 1.30 | 1.38 % at 1.20 |
| nands_fanout32 from 150 ps | no | -16.59 % to -15.02 % | 1.10 to 1.30 | 1.23 % at 1.20 |
| nands_fanout32 from 320 ps | no | -15.52 % to -14.06 % | 1.08 to 1.30 | 1.00 % at 1.20 |

Factors at which every design of the gate holds: 1.00 to 1.10; least worst error over them 7.40 % at 1.04.
Factors at which every design holds: none; least worst error over them 10.89 % at 1.08.

## acsent_L_tt

| design | in the gate | error at 1.00 | factors within 10 % | least worst error |
|---|---|---|---|---|
| chain | yes | -1.23 % to +4.41 % | 0.60 to 1.22 | 2.48 % at 0.92 |
| inverters_fanout4 from 10 ps | yes | -6.13 % to -4.61 % | 0.96 to 1.18 | 1.27 % at 1.08 |
| inverters_fanout4 from 150 ps | yes | -3.99 % to -2.27 % | 0.92 to 1.16 | 1.30 % at 1.04 |
| nands_fanout4 from 10 ps | yes | -7.78 % to -5.47 % | 0.98 to 1.20 | 1.92 % at 1.08 |
| nands_fanout4 from 150 ps | yes | -5.27 % to -3.54 % | 0.94 to 1.18 | 1.30 % at 1.06 |
| mixed_fanout4 from 10 ps | yes | -4.78 % to +0.42 % | 0.92 to 1.14 | 2.86 % at 1.04 |
| mixed_fanout4 from 150 ps | yes | -3.29 % to +1.51 % | 0.88 to 1.14 | 2.70 % at 1.02 |
| adder4 | yes | -0.09 % to +3.01 % | 0.80 to 1.12 | 1.93 % at 0.96 |
| adder4 with SPEF | yes | +5.02 % to +6.42 % | 0.60 to 1.12 | 0.65 % at 0.78 |
| control | yes | +3.08 % to +6.72 % | 0.74 to 1.06 | 1.91 % at 0.90 |
| inverters_fanout1 from 150 ps | no | +6.74 % to +9.01 % | 0.66 to 1.00 | 0.69 % at 0.84 |
| inverters_fanout1 from 320 ps | no | +6.52 % to +10.22 % | 0.64 to 0.98 | 1.21 % at 0.82 |
| nands_fanout1 from 150 ps | no | +4.89 % to +7.11 % | 0.68 to 1.06 | 1.34 % at 0.86 |
| nands_fanout1 from 320 ps | no | +4.37 % to +8.62 % | 0.66 to 1.02 | 1.74 % at 0.86 |
| inverters_fanout4 from 320 ps | no | -3.75 % to -2.03 % | 0.92 to 1.16 | 1.13 % at 1.04 |
| nands_fanout4 from 320 ps | no | -4.87 % to -2.60 % | 0.94 to 1.18 | 1.45 % at 1.06 |
| mixed_fanout4 from 320 ps | no | -2.85 % to +1.65 % | 0.88 to 1.12 | 2.85 % at 1.00 |
| inverters_fanout8 from 10 ps | no | -10.39 % to -8.99 % | 1.02 to 1.24 | 1.14 % at 1.12 |
| inverters_fanout8 from 150 ps | no | -7.76 % to -6.45 % | 0.98 to 1.22 | 0.77 % at 1.10 |
| inverters_fanout8 from 320 ps | no | -7.01 % to -5.50 % | 0.96 to 1.20 | 1.62 % at 1.08 |
| nands_fanout8 from 10 ps | no | -11.67 % to -10.08 % | 1.04 to 1.24 | 1.01 % at 1.14 |
| nands_fanout8 from 150 ps | no | -9.40 % to -7.82 % | 1.00 to 1.24 | 1.06 % at 1.12 |
| nands_fanout8 from 320 ps | no | -8.93 % to -7.02 % | 1.00 to 1.22 | 1.80 % at 1.12 |
| inverters_fanout16 from 10 ps | no | -13.10 % to -11.84 % | 1.04 to 1.26 | 1.11 % at 1.16 |
| inverters_fanout16 from 150 ps | no | -10.78 % to -9.58 % | 1.02 to 1.24 | 0.94 % at 1.14 |
| inverters_fanout16 from 320 ps | no | -9.79 % to -8.58 % | 1.00 to 1.24 | 1.20 % at 1.12 |
| nands_fanout16 from 10 ps | no | -13.95 % to -12.42 % | 1.06 to 1.26 | 1.09 % at 1.16 |
| nands_fanout16 from 150 ps | no | -12.33 % to -10.82 % | 1.04 to 1.26 | 1.54 % at 1.16 |
| nands_fanout16 from 320 ps | no | -11.35 % to -9.79 % | 1.02 to 1.24 | 1.08 % at 1.14 |
| inverters_fanout32 from 10 ps | no | -14.63 % to -13.55 % | 1.06 to 1.28 | 1.28 % at 1.18 |
| inverters_fanout32 from 150 ps | no | -13.35 % to -12.20 % | 1.06 to 1.28 | 1.03 % at 1.16 |
| inverters_fanout32 from 320 ps | no | -11.96 % to -10.96 % | 1.04 to 1.26 | 1.24 % at 1.16 |
| nands_fanout32 from 10 ps | no | -15.50 % to -14.03 % | 1.08 to 1.28 | 1.01 % at 1.18 |
| nands_fanout32 from 150 ps | no | -14.79 % to -13.34 % | 1.08 to 1.28 | 1.22 % at 1.18 |
| nands_fanout32 from 320 ps | no | -13.75 % to -12.31 % | 1.06 to 1.26 | 1.24 % at 1.16 |

Factors at which every design of the gate holds: 0.98 to 1.06; least worst error over them 7.74 % at 1.02.
Factors at which every design holds: none; least worst error over them 12.39 % at 1.04.

## acsent_SL_tt

| design | in the gate | error at 1.00 | factors within 10 % | least worst error |
|---|---|---|---|---|
| chain | yes | -0.49 % to +4.67 % | 0.60 to 1.22 | 2.19 % at 0.88 |
| inverters_fanout4 from 10 ps | yes | -4.43 % to -3.13 % | 0.94 to 1.16 | 1.37 % at 1.04 |
| inverters_fanout4 from 150 ps | yes | -2.80 % to -1.09 % | 0.90 to 1.14 | 1.43 % at 1.02 |
| nands_fanout4 from 10 ps | yes | -6.85 % to -5.14 % | 0.96 to 1.18 | 0.91 % at 1.08 |
| nands_fanout4 from 150 ps | yes | -5.22 % to -3.03 % | 0.94 to 1.16 | 1.40 % at 1.06 |
| mixed_fanout4 from 10 ps | yes | -4.05 % to +0.34 % | 0.90 to 1.14 | 2.78 % at 1.04 |
| mixed_fanout4 from 150 ps | yes | -2.49 % to +1.62 % | 0.88 to 1.12 | 2.49 % at 1.00 |
| adder4 | yes | +0.41 % to +2.14 % | 0.80 to 1.14 | 1.11 % at 0.98 |
| adder4 with SPEF | yes | +4.97 % to +6.06 % | 0.60 to 1.14 | 0.76 % at 0.80 |
| control | yes | +5.04 % to +8.33 % | 0.72 to 1.02 | 2.03 % at 0.86 |
| inverters_fanout1 from 150 ps | no | +7.78 % to +11.88 % | 0.64 to 0.96 | 1.54 % at 0.80 |
| inverters_fanout1 from 320 ps | no | +6.81 % to +14.53 % | 0.64 to 0.92 | 1.89 % at 0.80 |
| nands_fanout1 from 150 ps | no | +4.83 % to +10.48 % | 0.68 to 0.98 | 2.43 % at 0.84 |
| nands_fanout1 from 320 ps | no | +3.79 % to +13.85 % | 0.68 to 0.92 | 4.07 % at 0.82 |
| inverters_fanout4 from 320 ps | no | -2.68 % to -0.64 % | 0.90 to 1.12 | 1.37 % at 1.02 |
| nands_fanout4 from 320 ps | no | -5.10 % to -2.19 % | 0.94 to 1.16 | 2.26 % at 1.06 |
| mixed_fanout4 from 320 ps | no | -1.99 % to +1.91 % | 0.86 to 1.12 | 1.99 % at 1.00 |
| inverters_fanout8 from 10 ps | no | -8.84 % to -7.64 % | 1.00 to 1.20 | 0.75 % at 1.10 |
| inverters_fanout8 from 150 ps | no | -6.62 % to -5.29 % | 0.96 to 1.20 | 0.85 % at 1.08 |
| inverters_fanout8 from 320 ps | no | -5.98 % to -4.58 % | 0.96 to 1.18 | 1.58 % at 1.08 |
| nands_fanout8 from 10 ps | no | -10.47 % to -9.06 % | 1.02 to 1.22 | 0.82 % at 1.12 |
| nands_fanout8 from 150 ps | no | -8.55 % to -6.81 % | 1.00 to 1.20 | 1.22 % at 1.10 |
| nands_fanout8 from 320 ps | no | -8.08 % to -5.87 % | 0.98 to 1.20 | 1.84 % at 1.10 |
| inverters_fanout16 from 10 ps | no | -11.45 % to -10.33 % | 1.02 to 1.24 | 1.39 % at 1.12 |
| inverters_fanout16 from 150 ps | no | -9.53 % to -8.30 % | 1.00 to 1.22 | 1.25 % at 1.12 |
| inverters_fanout16 from 320 ps | no | -8.62 % to -7.40 % | 1.00 to 1.22 | 1.19 % at 1.10 |
| nands_fanout16 from 10 ps | no | -12.70 % to -11.28 % | 1.04 to 1.24 | 1.05 % at 1.14 |
| nands_fanout16 from 150 ps | no | -11.14 % to -9.73 % | 1.02 to 1.24 | 1.56 % at 1.12 |
| nands_fanout16 from 320 ps | no | -10.21 % to -8.67 % | 1.02 to 1.22 | 1.16 % at 1.12 |
| inverters_fanout32 from 10 ps | no | -12.81 % to -11.86 % | 1.04 to 1.24 | 0.97 % at 1.14 |
| inverters_fanout32 from 150 ps | no | -11.60 % to -10.54 % | 1.04 to 1.24 | 0.87 % at 1.14 |
| inverters_fanout32 from 320 ps | no | -10.63 % to -9.58 % | 1.02 to 1.24 | 1.32 % at 1.12 |
| nands_fanout32 from 10 ps | no | -13.86 % to -12.55 % | 1.06 to 1.24 | 1.29 % at 1.16 |
| nands_fanout32 from 150 ps | no | -13.14 % to -11.84 % | 1.04 to 1.24 | 1.54 % at 1.14 |
| nands_fanout32 from 320 ps | no | -12.18 % to -10.88 % | 1.04 to 1.24 | 0.74 % at 1.14 |

Factors at which every design of the gate holds: 0.96 to 1.02; least worst error over them 8.33 % at 1.00.
Factors at which every design holds: none; least worst error over them 14.53 % at 1.00.

Wall time 765 s.
