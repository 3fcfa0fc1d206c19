# Flip-flops and latches of the R file, characterised once outside CI

Made by `scripts/sequential_kit.sh BUILD WORKERS CELL...`, at commits 3000173, 3a8bc10, c7dfdd9, da1ec0e (each cell's below), one library a cell, with its unseen points, then `signoff run signoff/acsent_sequential_kit.toml` on every library written, at verdict FAIL. Written by scripts/sequential_kit_report.py from the run's logs and signoff's report.json.

| cell | outcome | grid | constraint groups | runs | wall s | unseen constraints, worst | unseen delays, worst | signoff items passed | commit |
|---|---|---|---|---|---|---|---|---|---|
| DFFHQNx1 | written | 7 by 7 | 4 | 1623 | 177 | -0.661 ps (within) | +0.393 ps (within) | 31 of 31 | 3a8bc10 |
| DFFHQNx2 | written | 7 by 7 | 4 | 1671 | 225 | -0.752 ps (within) | +0.356 ps (within) | 30 of 30 | 3a8bc10 |
| DFFHQNx3 | written | 7 by 7 | 4 | 1689 | 242 | -0.681 ps (within) | -0.547 ps (within) | 31 of 31 | 3a8bc10 |
| DFFHQx4 | written | 7 by 7 | 4 | 1666 | 430 | -0.771 ps (within) | -0.169 ps (within) | 30 of 30 | 3a8bc10 |
| DFFLQNx1 | written | 7 by 7 | 4 | 1747 | 168 | -1.054 ps (within) | -0.230 ps (within) | 31 of 31 | c7dfdd9 |
| DFFLQNx2 | written | 7 by 7 | 4 | 1735 | 209 | -1.047 ps (within) | +0.453 ps (within) | 30 of 30 | c7dfdd9 |
| DFFLQNx3 | written | 7 by 7 | 4 | 1746 | 215 | -1.058 ps (within) | -0.548 ps (within) | 30 of 30 | c7dfdd9 |
| DFFLQx4 | written | 7 by 7 | 4 | 1684 | 342 | -1.047 ps (within) | -0.220 ps (within) | 31 of 31 | c7dfdd9 |
| DHLx1 | written | 7 by 7 | 4 | 1719 | 107 | -0.609 ps (within) | -0.135 ps (within) | 36 of 36 | c7dfdd9 |
| DHLx2 | written | 7 by 7 | 4 | 1740 | 125 | -0.663 ps (within) | -0.138 ps (within) | 37 of 37 | c7dfdd9 |
| DHLx3 | written | 7 by 7 | 4 | 1768 | 170 | -0.688 ps (within) | -0.138 ps (within) | 36 of 36 | c7dfdd9 |
| DLLx1 | written | 7 by 7 | 4 | 1682 | 101 | -0.686 ps (within) | -0.184 ps (within) | 36 of 36 | c7dfdd9 |
| DLLx2 | written | 7 by 7 | 4 | 1706 | 116 | -0.698 ps (within) | -0.180 ps (within) | 37 of 37 | c7dfdd9 |
| DLLx3 | written | 7 by 7 | 4 | 1776 | 149 | -0.726 ps (within) | -0.184 ps (within) | 37 of 37 | c7dfdd9 |
| DFFASRHQNx1 | refused: DFFASRHQNx1_ASAP7_75t_R: set and reset inputs (SETN, RESETN) need recovery and removal, which are not characterised yet | - | - | - | 1 | - | - | - | c7dfdd9 |
| ICGx1 | refused: ICGx1_ASAP7_75t_R: a clock_gate is not characterised | - | - | - | 2 | - | - | - | c7dfdd9 |
| SDFHx1 | written | 7 by 7 | 20 | 17994 | 1199 | +0.966 ps (within) | +0.358 ps (within) | 64 of 66 | 3000173 |
| SDFHx2 | written | 7 by 7 | 20 | 18081 | 1224 | +0.909 ps (within) | +0.348 ps (within) | 65 of 67 | 3000173 |
| SDFHx3 | written | 7 by 7 | 20 | 18206 | 1414 | +0.910 ps (within) | -0.544 ps (within) | 66 of 67 | 3000173 |
| SDFLx1 | not written: SimulationError: ngspice failed on 'tran 4.6000e-13 3.236000e-10 0 4.6000e-13': Warning: singular matrix:  check nodes n.xdut.n10#t and xdut.n_m10_d (deck /tmp/kitseqC/runs/worker-2/failed/SDFLx1_ASAP7_75t_R_ac6b6842d849.sp) | - | - | - | 1464 | - | - | - | da1ec0e |

Not run: SDFHx4, SDFLx2, SDFLx3, SDFLx4.

Kit median of the written delay and slew tables (signoff's reference check): 3.66 % (at most 25), the median of 4508 entries; SDFHx3_ASAP7_75t_R is furthest, at 4.32%.
signoff notes: corner tt: constraints, whose definitions vary, are 15% from the kit's at the median and are not judged here.

## Items that signoff failed

- SDFHx1_ASAP7_75t_R/tt/energy/D: rise_power plus fall_power from D, when 1, is 1.141 fJ at slew 5 ps, load 0.72 fF; in ngspice the supplies give -0.0179 to 0.6347 fJ beyond leakage and the load's CV2
- SDFHx1_ASAP7_75t_R/tt/energy/SI: rise_power plus fall_power from SI, when 1, is 1.179 fJ at slew 5 ps, load 0.72 fF; in ngspice the supplies give -0.0906 to 0.6199 fJ beyond leakage and the load's CV2
- SDFHx2_ASAP7_75t_R/tt/energy/D: rise_power plus fall_power from D, when 1, is 1.143 fJ at slew 5 ps, load 1.44 fF; in ngspice the supplies give -0.02363 to 0.642 fJ beyond leakage and the load's CV2
- SDFHx2_ASAP7_75t_R/tt/energy/SI: rise_power plus fall_power from SI, when 1, is 1.18 fJ at slew 5 ps, load 1.44 fF; in ngspice the supplies give -0.08696 to 0.6143 fJ beyond leakage and the load's CV2
- SDFHx3_ASAP7_75t_R/tt/hold/CLK-D@(!SE&SI)/fall: the table gives 21.73 ps at slews CLK 160 ps, D 40 ps; in ngspice the cell still fails at 23.85 ps, from CLK=0 D=1 SE=0 SI=1 QN=1
