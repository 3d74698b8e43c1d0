# Characterisation

The characteriser (`python -m libsentry.characterize`, `make lib`) simulates the netlists that `signoff extract` writes, with the kit's device models and the kit's ngspice start-up file plus `set num_threads=1`. Every run has its own worker folder, and the run list is counted and printed before the first simulation.

## Method

| figure | how it is measured |
|---|---|
| delay | 50 % of the input to 50 % of the output, on a straight input ramp whose 20 % to 80 % time is the table's input slew |
| transition | 20 % to 80 % of the output |
| grid | the kit's 7 by 7 grid, input slew 0.0186 to 2.5074 ns and load 0.001 to 0.3 pF, all seven loads of one slew in one ngspice process |
| time step | at most 5 ps; against 0.5 ps this moved the delays of sentry_celem2_1 by at most 0.15 ps |
| internal energy | charge drawn from VDD from the input edge until the output has settled, times VDD, less leakage over that window and less the load's C VDD^2 when the output rises |
| input capacitance | charge drawn from the input source over its edge, divided by VDD, at input slew 0.0966 ns and load 0.001 pF, the greater over the arcs of that edge |
| leakage | supply current at the operating point of each input vector and stored state; nodesets on the output and on the stored node pick the state of a bistable cell |

A C-element arc moves one input while the other inputs already hold the new level, so each arc carries its side state as a Liberty when condition (for example A to Q rising when B). A 20 ns transient hold did not settle the stack node of sentry_celem2_1 with unequal inputs and read 2043 pW where the operating point gives 157 pW, which is why leakage comes from operating points.

## Cross-checks

| figure | compared with | test |
|---|---|---|
| cell_rise of sg13g2_inv_1 at 0.3294 ns and 0.0648 pF | the kit's typical Liberty (0.3633 ns), within 15 % | tests/test_characterize.py, test_inv_1_against_the_kit_liberty |
| input capacitance of sg13g2_inv_1 | gate area times the oxide capacitance of the kit's models (4.03 fF), between 0.6 and 1.3 times | test_inv_1_input_capacitance_by_hand |
| leakage of sentry_celem2_1 with both inputs low | a 20 ns transient hold, within 5 % | test_celem2_leakage_against_a_long_hold |

Delays, transitions, pin capacitance, leakage and energy are also simulated again by `signoff run` (checks arcs, logic and liberty).

## Run time

Both runs characterise the two library cells at tt and ss on this machine, from the same extracted netlists, and wrote identical Liberty files.

| run | workers | runs | CPU time (s) | wall time (s) |
|---|---|---|---|---|
| 8 cores, `make lib` at commit 88a24f8 | 8 | 100 | 199 | 27 |
| restricted to 2 cores, `taskset -c 0,1`, with the characteriser of commit 817dee4 | 2 | 100 | 206 | 104 |

| cell | runs at one corner | CPU time at tt (s) | CPU time at ss (s) |
|---|---|---|---|
| sentry_schmitt_1 | 16 | 28.7 | 27.1 |
| sentry_celem2_1 | 34 | 74.3 | 75.7 |
| sg13g2_inv_1 | 16 | 13 | 13 |

A two-input cell with four arcs costs about 75 CPU-s a corner. The other combinational and C-element cells of the plan (sentry_acelem2_1, sentry_celem3_1, sentry_celem2r_1, sentry_handshake_1, sentry_mutex_1) have up to six arcs, which projects to about 110 CPU-s a corner each, or about 1,100 CPU-s for them at two corners. The latches need setup and hold runs as well, which are not written yet, so their cost is not measured. The library at two corners stays within the budget of about 2,500 CPU-s as long as each latch needs less than about 350 CPU-s a corner.
