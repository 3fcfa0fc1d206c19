# Check points on the kit's grid at TT

Made by `python scripts/check_points_study.py --flavours R L SL` at commit d35467f, from the cache of its first run at bfe503b (the same cache sources, so every point was read and none run again).

Every candidate check point (interval midpoints in each axis and cell centres, 120 on a 7 by 7 grid) of every arc written to Liberty, FAx1 aside, is run directly in every state of the arc on the kit's own grid, before any refinement. The prediction is the curvature estimate of acsent/grid.py over the full arc bound (5 % or 2 ps), the worst over the arc's tables and states, and the error is the worst of bilinear interpolation against the direct run over the same tables and states, over the same bound. A point is run when its prediction exceeds 0.25 of the bound, and a direct run that misses by more than 0.5 of it splits the interval. Before, every point in the last interval of either axis was run whatever its prediction.

| flavour | check points | run before | run now | misses over half the bound | of them in a last interval | least prediction of a miss | worst error skipped before | worst error skipped now |
|---|---|---|---|---|---|---|---|---|
| R | 2040 | 785 | 563 | 36 | 28 | 0.75 | 0.43 | 0.43 |
| L | 2040 | 774 | 578 | 39 | 30 | 0.76 | 0.40 | 0.40 |
| SL | 2040 | 697 | 497 | 33 | 29 | 0.77 | 0.31 | 0.31 |
