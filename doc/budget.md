# CI budget

CI must finish within 45 minutes on two cores, which leaves a margin to the 60-minute limit. `make test` prints the time of each of its steps, so every CI log carries the current figures. The whole `.ci/run` on commit 4ae8c2d, from a fresh clone with an empty cache and an empty HOME under `taskset -c 0,1`, took 30 min 7 s, of which `make test` took 1773 s. Other runs shared the machine's remaining cores during its first half.

The steps below were timed one by one on commit 36d7cdc, under `taskset -c 2,3` with `JOBS` at 2, when the base sample was INVx1 and NAND3xp33 in L alone and the scaling sample the same two cells.

| target | what runs | seconds |
|---|---|---|
| set-up | `python3 -m venv` and `pip install -e '.[test]'` | 34 |
| `make pending-gate` | accuracy-gate rows in `signoff/pending` | 0.1 |
| `make unit` | pytest, ngspice tests included | 29 |
| `make fit` | `fit-devices` on R, L and SL at TT (24 decks) | 5 |
| `make sample` | base library of the sample | 174 |
| `make check-devices` | V_TH and R_sd checks against the pending list | 0.5 |
| `make arcs` | anchors at five training alphas on the base grid, arc fit, rule choice | 354 |
| `make low` | `arcs` again from the cache (about 100 s of fitting), `scale` to alpha 0.4, `spread --vs-spice` | 302 |
| `make check-arcs`, `check-left-out`, `check-corners` | own checks | 1 |
| `signoff run signoff/base.toml` | liberty, logic, arcs, reference and the writer fault | 9 |
| `signoff run signoff/low_L.toml` | liberty, logic, arcs and the R_ch fault | 5 |

Since then the base sample has grown to four cells in three flavours (30 arcs and side states against 4) and the scaling sample to three cells (12 arcs and edges against 8), while characterisation became about three times cheaper, because each band of loads now gets the step that its own delays allow. The anchors dominate. The characterisation of all 24 cells for the release report took about 30 minutes on six cores, while other runs shared the machine.
