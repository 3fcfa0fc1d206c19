# Timed path at TT

Made by `acsent paths` at commit a734d9d, on build/lib/acsent_R_tt.lib.

timed path chain (sta/chain.v), input slew 20 ps, load 20 fF

| input edge | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) |
|---|---|---|---|---|
| rise | 68.503 | 65.662 | +2.841 | +4.33 |
| fall | 73.300 | 70.075 | +3.225 | +4.60 |

SDF written and read back: arrival 68.503 ps against 68.503 ps
PASS: both edges within 10 % of ngspice
