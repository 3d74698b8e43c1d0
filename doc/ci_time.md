# CI time

The time is taken by .ci/run itself, from its start to the end of `signoff run`. The run below is .ci/run on a clean clone of main at commit 5028a78 with an empty HOME, on this machine's 8 cores, before the template deck, the characteriser and the block existed.

| stage | time (s) |
|---|---|
| apt packages, Python environment | about 10 |
| cells, LEF, `signoff extract` | about 3 |
| pytest (53 tests) | 2.4 |
| `signoff run` (drc 12 s and abutment 13 s of it) | about 27 |
| total | 42 |

The time restricted to two cores has not been measured yet and stands in signoff/pending as brief:ci:two_cores.
