# CI budget

CI must finish within 45 minutes on two cores, which leaves a margin to the 60-minute limit. Each target below was timed once from a fresh clone with an empty cache and an empty HOME, under `taskset -c 2,3`, so `JOBS` was 2, on commit 36d7cdc. The whole `.ci/run` on the same commit, under `taskset -c 0,1` at the same time, took 13 min 39 s.

| target | what runs | seconds |
|---|---|---|
| set-up | `python3 -m venv` and `pip install -e '.[test]'` | 34 |
| `make pending-gate` | accuracy-gate rows in `signoff/pending` | 0.1 |
| `make unit` | pytest, ngspice tests included | 29 |
| `make fit` | `fit-devices` on R, L and SL at TT (24 decks) | 5 |
| `make sample` | base library of INVx1 and NAND3xp33, flavour L | 174 |
| `make check-devices` | V_TH and R_sd checks against the pending list | 0.5 |
| `make arcs` | anchors at five training alphas on the base grid, arc fit, rule choice | 354 |
| `make low` | `arcs` again from the cache (about 100 s of fitting), `scale` to alpha 0.4, `spread --vs-spice` | 302 |
| `make check-arcs`, `check-left-out`, `check-corners` | own checks | 1 |
| `signoff run signoff/base.toml` | liberty, logic, arcs, reference and the writer fault | 9 |
| `signoff run signoff/low_L.toml` | liberty, logic, arcs and the R_ch fault | 5 |

In `make test` the arc fit runs once, so its total is about 13 minutes. The anchors dominate. They cost about 45 seconds of two cores for each arc, side state and training alpha, and the fit with its leave-one-out rule choice about 100 seconds for the eight arcs and edges of the sample.
