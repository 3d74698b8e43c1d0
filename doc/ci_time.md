# CI time

The time is taken by .ci/run itself, from its start to the end of `signoff run`. Both runs below are .ci/run on a clean clone of main at commit e335fb2 with a copy of the shared folder beside it and an empty HOME, on this machine. The second run was restricted to two of its cores with `taskset -c 0,1`, so `nproc` gave 2 and the characteriser and ORFS used two workers.

| stage | 8 cores (s) | 2 cores (s) |
|---|---|---|
| characterisation of the four cells at tt and ss | 218 | 710 |
| pytest (163 tests) | 39 | 54 |
| apt packages, Python environment, cells, LEF, Verilog, extraction, template deck, ORFS block and `signoff run` | 148 | 197 |
| total | 405 | 961 |

Both runs ended with SIGNOFF OPEN and exit 0, the open items being the spec rows whose benches are not written yet. The two-core time of 16 minutes is well inside CI's hard limit of 120 minutes, but the characterisation budget for all nine cells (doc/characterisation.md) is not, which stands in signoff/pending as brief:characterise:budget.
