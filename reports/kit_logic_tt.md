# The kit's cells read as new cells

Made by `acsent kit` at commit b91909a: every subcircuit of the R, L and SL netlist files read, its logic and arcs derived, and compared with the shipped TT Liberty (doc/manual.rst, "The kit's cells"). Each cell's findings are under build/kit/findings.

| outcome | R | L | SL |
|---|---|---|---|
| functions, pins and timing groups match | 119 | 119 | 119 |
| findings, each with a known reason | 50 | 50 | 50 |
| physical cell with no signal pin, nothing derived | 6 | 6 | 6 |
| sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) | 33 | 33 | 33 |
| storage that acsent cannot name yet (signoff/pending, acsent-own:kit:sequential) | 0 | 0 | 0 |
| findings with no known reason, listed by name in signoff/pending | 0 | 0 | 0 |
| findings with no known reason | 0 | 0 | 0 |
| refused | 0 | 0 | 0 |
| crash | 0 | 0 | 0 |
| subcircuits | 208 | 208 | 208 |

## Derivation time

CPU time of the whole sweep per flavour in one process: the files' reading (the netlist file and the shipped Liberty, read once), then each cell's read, derivation and comparison. The operating points of the tie cells run in a worker and count as the process's children. A cell's own time leaves out the files' reading.

| flavour | CPU s | slowest cell | its CPU s |
|---|---|---|---|
| R | 10.7 | AOI333xp33_ASAP7_75t_R | 0.32 |
| L | 11.2 | OA333x2_ASAP7_75t_L | 0.38 |
| SL | 12.7 | OAI333xp33_ASAP7_75t_SL | 0.34 |

## Cells that do not match

| cell | outcome | reasons |
|---|---|---|
| A2O1A1Ixp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| A2O1A1O1Ixp25_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 3 |
| AO222x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| AO31x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| AO322x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 14 |
| AO32x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| AO32x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| AO331x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 17 |
| AO331x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 17 |
| AO332x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 40 |
| AO332x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 40 |
| AO333x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 99 |
| AO333x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 99 |
| AO33x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 6 |
| AOI221x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI222xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI311xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI31xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI31xp67_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI321xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 5 |
| AOI322xp5_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 14 |
| AOI32xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI331xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 17 |
| AOI332xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 40 |
| AOI333xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 99 |
| AOI33xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 6 |
| DECAPx10_ASAP7_75t_R | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx1_ASAP7_75t_R | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx2_ASAP7_75t_R | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx2b_ASAP7_75t_R | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx4_ASAP7_75t_R | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx6_ASAP7_75t_R | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DFFASRHQNx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) | grouping differs (DR23) 32 |
| DFFHQNx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQNx2_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQNx3_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQx4_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx2_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx3_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQx4_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx2_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx3_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx2_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx3_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| FAx1_ASAP7_75t_R | findings, each with a known reason | the port's edge the output cannot make 6, no non_unate default (DR15) 3, no load axis for the other output 3, arcs from an output port in the JSON only 1 |
| HAxp5_ASAP7_75t_R | findings, each with a known reason | the port's edge the output cannot make 2, a state alone on its edge, in the kit's default (DR23) 1, no load axis for the other output 2, arcs from an output port in the JSON only 1 |
| ICGx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx2_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx2p67DC_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx3_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx4DC_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx4_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx5_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx5p33DC_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx6p67DC_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx8DC_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| O2A1O1Ixp5_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| OA221x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| OA222x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| OA31x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| OA331x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 17 |
| OA331x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 17 |
| OA332x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 40 |
| OA332x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 40 |
| OA333x1_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 99 |
| OA333x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 99 |
| OA33x2_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 6 |
| OAI222xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI311xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI31xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| OAI31xp67_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 1 |
| OAI321xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 5 |
| OAI322xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 14 |
| OAI32xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI331xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 17 |
| OAI332xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 40 |
| OAI333xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 99 |
| OAI33xp33_ASAP7_75t_R | findings, each with a known reason | grouping differs (DR23) 6 |
| SDFHx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx2_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx3_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx4_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx1_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx2_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx3_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx4_ASAP7_75t_R | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| A2O1A1Ixp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| A2O1A1O1Ixp25_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 3 |
| AO222x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| AO31x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| AO322x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 14 |
| AO32x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| AO32x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| AO331x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 17 |
| AO331x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 17 |
| AO332x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 40 |
| AO332x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 40 |
| AO333x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 99 |
| AO333x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 99 |
| AO33x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 6 |
| AOI221x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI222xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI311xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI31xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI31xp67_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI321xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 5 |
| AOI322xp5_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 14 |
| AOI32xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI331xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 17 |
| AOI332xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 40 |
| AOI333xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 99 |
| AOI33xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 6 |
| DECAPx10_ASAP7_75t_L | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx1_ASAP7_75t_L | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx2_ASAP7_75t_L | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx2b_ASAP7_75t_L | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx4_ASAP7_75t_L | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx6_ASAP7_75t_L | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DFFASRHQNx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) | grouping differs (DR23) 32 |
| DFFHQNx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQNx2_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQNx3_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQx4_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx2_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx3_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQx4_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx2_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx3_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx2_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx3_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| FAx1_ASAP7_75t_L | findings, each with a known reason | the port's edge the output cannot make 6, no non_unate default (DR15) 3, no load axis for the other output 3, arcs from an output port in the JSON only 1 |
| HAxp5_ASAP7_75t_L | findings, each with a known reason | the port's edge the output cannot make 2, a state alone on its edge, in the kit's default (DR23) 1, no load axis for the other output 2, arcs from an output port in the JSON only 1 |
| ICGx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx2_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx2p67DC_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx3_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx4DC_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx4_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx5_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx5p33DC_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx6p67DC_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx8DC_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| O2A1O1Ixp5_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| OA221x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| OA222x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| OA31x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| OA331x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 17 |
| OA331x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 17 |
| OA332x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 40 |
| OA332x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 40 |
| OA333x1_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 99 |
| OA333x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 99 |
| OA33x2_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 6 |
| OAI222xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI311xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI31xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| OAI31xp67_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 1 |
| OAI321xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 5 |
| OAI322xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 14 |
| OAI32xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI331xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 17 |
| OAI332xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 40 |
| OAI333xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 99 |
| OAI33xp33_ASAP7_75t_L | findings, each with a known reason | grouping differs (DR23) 6 |
| SDFHx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx2_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx3_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx4_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx1_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx2_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx3_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx4_ASAP7_75t_L | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| A2O1A1Ixp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| A2O1A1O1Ixp25_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 3 |
| AO222x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| AO31x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| AO322x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 14 |
| AO32x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| AO32x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| AO331x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 17 |
| AO331x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 17 |
| AO332x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 40 |
| AO332x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 40 |
| AO333x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 99 |
| AO333x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 99 |
| AO33x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 6 |
| AOI221x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI222xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI311xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI31xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI31xp67_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| AOI321xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 5 |
| AOI322xp5_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 14 |
| AOI32xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| AOI331xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 17 |
| AOI332xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 40 |
| AOI333xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 99 |
| AOI33xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 6 |
| DECAPx10_ASAP7_75t_SL | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx1_ASAP7_75t_SL | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx2_ASAP7_75t_SL | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx2b_ASAP7_75t_SL | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx4_ASAP7_75t_SL | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DECAPx6_ASAP7_75t_SL | physical cell with no signal pin, nothing derived | not in the shipped Liberty either |
| DFFASRHQNx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) | grouping differs (DR23) 32 |
| DFFHQNx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQNx2_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQNx3_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFHQx4_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx2_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQNx3_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DFFLQx4_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx2_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DHLx3_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx2_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| DLLx3_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| FAx1_ASAP7_75t_SL | findings, each with a known reason | the port's edge the output cannot make 6, no non_unate default (DR15) 3, no load axis for the other output 3, arcs from an output port in the JSON only 1 |
| HAxp5_ASAP7_75t_SL | findings, each with a known reason | the port's edge the output cannot make 2, a state alone on its edge, in the kit's default (DR23) 1, no load axis for the other output 2, arcs from an output port in the JSON only 1 |
| ICGx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx2_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx2p67DC_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx3_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx4DC_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx4_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx5_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx5p33DC_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx6p67DC_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| ICGx8DC_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| O2A1O1Ixp5_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| OA221x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| OA222x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| OA31x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| OA331x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 17 |
| OA331x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 17 |
| OA332x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 40 |
| OA332x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 40 |
| OA333x1_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 99 |
| OA333x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 99 |
| OA33x2_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 6 |
| OAI222xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI311xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI31xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| OAI31xp67_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 1 |
| OAI321xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 5 |
| OAI322xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 14 |
| OAI32xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 2 |
| OAI331xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 17 |
| OAI332xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 40 |
| OAI333xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 99 |
| OAI33xp33_ASAP7_75t_SL | findings, each with a known reason | grouping differs (DR23) 6 |
| SDFHx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx2_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx3_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFHx4_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx1_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx2_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx3_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
| SDFLx4_ASAP7_75t_SL | sequential: storage group, clock, stored values, set and reset and timing groups match, or differ with a known reason; characterised only in the sample of make sequential and, for R, once outside CI (signoff/pending, acsent-own:kit:sequential) |  |
