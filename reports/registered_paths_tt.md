# Register-to-register paths at TT

Made by `python -m acsent.registered --workers 3 build/lib/acsent_R_tt.lib build/lib/acsent_sequential_R_tt.lib` at commit 40848da.

The registered design pipeline (yosys/adder4.v and yosys/pipeline.v) is mapped by Yosys, its flip-flops by `dfflibmap` onto the library of registers and its logic by `abc` onto the library of logic cells, and proved equal to its RTL by induction over clock cycles. OpenSTA times it with a propagated clock of 500 ps, 20 ps slew on the clock and on every input, no external delay and 2.88 fF on every output. The worst register-to-register path, for both edges of the launching register's output, is timed again with `set_case_analysis` on the register outputs of its fan-in and simulated as the whole netlist in ngspice, flip-flops included, under truncation-error control (trtol=0.2) with a 2 ps step cap. The flip-flops start from `.ic` values at the state that the held inputs load, and a first clock edge loads them again. The arrival runs from the clock's 50 % crossing at the launching flip-flop's clock pin to the 50 % crossing at the capturing flip-flop's data pin, and the required time is that of the capturing flip-flop's setup check.

## acsent_R_tt.lib with acsent_sequential_R_tt.lib

pipeline: 14 DFFHQNx1, 10 INVx1, 4 MAJIxp5, 8 XNOR2xp5 (36 instances), proof equal.

Startpoints scanned at every endpoint (19): every one a port or a register output that the clock launches.

| path | launch | edge | data pin | cells along it | side inputs | OpenSTA, any state (ps) | OpenSTA (ps) | ngspice (ps) | error (ps) | error (%) | required (ps) | slack (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | _53_/QN | rise | _52_/D fall | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, INVx1 A, MAJIxp5 C | _54_/QN=0 _55_/QN=0 _56_/QN=0 _57_/QN=0 _58_/QN=1 _59_/QN=1 _60_/QN=1 _61_/QN=1 | 166.047 | 166.040 | 169.242 | -3.202 | -1.89 | 501.224 | 335.184 |
| 1 | _53_/QN | fall | _52_/D rise | MAJIxp5 B, MAJIxp5 C, MAJIxp5 C, INVx1 A, MAJIxp5 C | _54_/QN=0 _55_/QN=0 _56_/QN=0 _57_/QN=0 _58_/QN=1 _59_/QN=1 _60_/QN=1 _61_/QN=1 | 174.024 | 170.725 | 169.850 | +0.875 | +0.52 | 489.491 | 318.766 |

Largest error 1.89 % (acsent_R_tt.lib with acsent_sequential_R_tt.lib path 1, rise launch edge).

1 ngspice runs, 1081 timepoints, wall time 94 s.

PASS: every design mapped and proved equal, every startpoint a port or a clocked register output, every endpoint constrained, and every register-to-register path and launch edge within 10 % of ngspice
