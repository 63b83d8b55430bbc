# CI budget

CI must finish within 45 minutes on two cores, which leaves a margin to the 60-minute limit. `make test` prints the time of each of its steps, so every CI log carries the current figures.

The figures below come from `.ci/run` on a fresh clone of commit f226080 with an empty HOME and an empty ngspice cache, under `taskset -c 0,1` (so `JOBS` is 2). The whole run took 35 min 40 s, of which `make test` and the two sign-off runs took 2109 s. The run of 11e7f75, before the repairs of the cache and the Liberty input, took 37 min 24 s.

| target | what runs | seconds |
|---|---|---|
| set-up | `python3 -m venv` and `pip install -e '.[test]'` | 31 |
| `make pending-gate` | accuracy-gate rows in `signoff/pending` | 0 |
| `make unit` | pytest, ngspice tests included | 55 |
| `make sample` | `fit-devices` on R, L and SL, then the base library of INVx1, NAND2xp33, NAND3xp33 and XNOR2xp5 in each flavour, merged | 954 |
| `make check-devices` | V_TH and R_sd checks against the pending list | 0 |
| `make low` | anchors at five training alphas on the base grid, arc fit and rule choice of INVx1, NAND2xp33 and NAND3xp33 L, `scale` to alpha 0.4, `spread --vs-spice` at 2136 grid entries and 5528 midpoints | 743 |
| `make check-arcs`, `check-left-out`, `check-corners` | own checks | 1 |
| `signoff run signoff/base.toml` | liberty, logic, arcs, reference and the writer and merge faults | 55, as the sum of the times its checks print |
| `signoff run signoff/low_L.toml` | liberty, logic, arcs, and the R_ch fault, whose copy runs `make refit` clean and under the patch | 314, of which the fault took 312 |

The R_ch fault is the largest change against the run on commit bca047c (33 min 9 s in all, 5 s for the fault). Its copy makes the device fit, the arc fit and the rule choice afresh from the cached anchors, once clean and once under the patch, and signoff runs each with one worker (2 min 0 s and 2 min 32 s when run alone on the same build). `make low` took 743 s against 929 s on bca047c.
