# Second review cases, shortest simulations

Made by `python scripts/review_cases.py` at commit 63e75e7. TT, 20 ps input slew, 2.88 fF on the timed output.

Case 1, FAx1 A to SN with B=1 and CI=0 (A rising, CON falling, SN rising), against the load on CON.

| CON load (fF) | A to SN, SN rising (ps) | A to SN, SN falling (ps) |
|---|---|---|
| 0 | 47.39 | 46.43 |
| 11.52 | 152.73 | 180.54 |
| 46.08 | 410.94 | 395.28 |

Case 2, XNOR2xp5 A to Y, Y falling in each state. The non_unate default group takes the slower value for both input edges.

| state | input edge for Y falling | cell_fall (ps) |
|---|---|---|
| B=0 | A rising | 27.99 |
| B=1 | A falling | 39.28 |
