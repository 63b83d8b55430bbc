# CI budget

CI must finish within 45 minutes on two cores, which leaves a margin to the 60-minute limit. Each target below was timed once from a fresh clone with an empty cache and an empty HOME, under `taskset -c 0,1`, so `JOBS` was 2. The run was made on the commit that added this file.

| target | what runs | seconds |
|---|---|---|
| set-up | `python3 -m venv` and `pip install -e '.[test]'` | 19 |
| `make pending-gate` | accuracy-gate rows in `signoff/pending` | 0.1 |
| `make unit` | pytest, ngspice tests included | 8 |
| `make fit` | `fit-devices` on R, L and SL at TT (24 decks) | 3 |
| `make sample` | base library of INVx1 and NAND3xp33, flavour L | 176 |
| `make check-devices` | V_TH and R_sd checks against the pending list | 0.5 |
| `signoff run signoff/base.toml` | liberty, logic, arcs, reference and the writer fault | 7.5 |
| total | | 214 |

The base library dominates. The sample holds four timing arcs with one side state each and made 44 ngspice sessions, grid refinement included, so an arc and side state costs about 45 seconds of two cores at the nominal supply.
