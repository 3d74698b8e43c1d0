# Characterisation

The characteriser (`python -m libsentry.characterize`, `make lib`) simulates the netlists that `signoff extract` writes, with the kit's device models and the kit's ngspice start-up file plus `set num_threads=1`. In this document a run is one invocation of the characteriser, a job is what it gives one worker (one input slew of an arc with its seven loads, one pin capacitance, one stored state, or one setup, hold or pulse width table), and a simulation is one ngspice process. Every simulation has its own worker folder, and the simulation list is counted and printed before the first one starts.

## Method

| figure | how it is measured |
|---|---|
| delay | 50 % of the input to 50 % of the output, on a straight input ramp whose 20 % to 80 % time is the table's input slew |
| transition | 20 % to 80 % of the output |
| grid | the kit's 7 by 7 grid, input slew 0.0186 to 2.5074 ns and load 0.001 to 0.3 pF, all seven loads of one slew in one ngspice process |
| time step | at most 5 ps (0.02 ps in the setup and hold simulations) |
| internal energy | charge drawn from VDD from the input edge until the output has settled, times VDD, less leakage over that window and less the load's C VDD^2 when the output rises |
| input capacitance | charge drawn from the input source over its edge, divided by VDD, at input slew 0.0966 ns and load 0.001 pF, the greater over the arcs of that edge |
| leakage | supply current at the operating point of each input vector and stored state; nodesets on the output and on the stored nodes pick the state of a bistable cell, and the run is void unless the output and every stored node end within 10 % of VDD of their rails |
| setup (latch) | least time from the data edge to the closing enable edge at which the data to output delay stays within 1.1 times its value for early data and the output takes the new level |
| hold (latch) | least time from the closing enable edge to the data edge at which the output moves by at most 10 % of VDD within 8 ns |
| constraint grid | 3 by 3, enable and data slew 0.0186, 0.3294 and 1.263 ns, output load 0.001 pF |
| min pulse width (latch) | narrowest high pulse on the enable, at 50 %, after which the output ends within 10 % of VDD at data that moved 3 ns before the pulse, the greater over both data edges, at the kit's enable slews 0.0186, 0.51636, 1.263 and 2.5074 ns and output load 0.001 pF |

Arcs follow from each cell's next-state function (libsentry/cells.py): every input edge that moves the output, from every side state and stored level that allows it. Where one arc can be reached from several side states (A rising on sentry_acelem2_1 with B low or high), each is simulated and the slowest is kept point by point. A C-element arc carries its side state as a Liberty when condition (A to Q rising when B). An input edge that never moves the output (B rising on sentry_acelem2_1, GATE falling on a latch) gets a run of its own for its pin capacitance. A cell with two outputs (sentry_mutex_1) has a statetable with a current-state column for each output and an internal node named after each, and its arcs are planned for each output in turn. The measured output carries the table load and the other output none.

Setup and hold are found by a bracketed search on the offset between the data edge and the enable edge, to within 2 ps. The first bracket is 50 ps either side of the result of the neighbouring table point and widens by doubling until one end fails and the other passes, and the bracket is then halved. The data edge is searched from 2 ns before to 2 ns after the closing edge, and a cell that passes or fails at both ends is an error, so the end of the range is never written as a figure. The range was 1 ns before to 0.5 ns after the edge until the hardened sentry_pdfsr_1, whose input filter and four C-element stages between D and Q neither took data 1 ns early at ss with 1.263 ns data slew nor were disturbed by data that left 0.5 ns early, so the earlier search wrote -0.5 ns into its hold table. The search stops after 24 simulations a point. The hold boundary of a latch is a step (sg13g2_dlhq_1 at tt moves its output by 100 % at an offset of -92 ps and by 4 % at -90 ps), so false position only crawled there and was dropped. About ten simulations are needed for each table point. Near its hold boundary sentry_pdfsr_1 at ss resolves its mutually fed C-elements slowly and its output flipped 3 ns after the enable closed, which is why every constraint simulation lasts 8 ns past the edge. The method was tried on sg13g2_dlhq_1 first. In the run at commit 1662524 its rising-data setup and hold at the fastest slews are 98.4 ps and -90.6 ps, against 102.7 ps and -95.4 ps in the kit's own typical Liberty. Its tables from that run were also given to signoff's arcs check in a scratch configuration of kind models (not part of the project), which found the cell working at each setup and hold value and disturbed 30 % short of it, at tt and at ss.

The minimum pulse width is found by the same bracketed search over the pulse width, from 0 to 3 ns, to within 2 ps and with at most 24 simulations a slew. The latch first holds the old level, the data moves 3 ns before the pulse and the output is read 8 ns after it. Both edges of the pulse are straight ramps of the table's slew. A pulse narrower than the full swing of its edges is drawn as a triangle that keeps its 50 % width and stops short of VDD, so that the slow-slew points have a true boundary inside the range. The kit writes about 0.99 times the full-swing time of the edge at its three slower slews, which suggests that its characteriser does not go below a pulse that reaches the rail. This is why the kit's figures there are several times the project's. The figure is written into the enable pin as a rise_constraint with related_pin the enable itself and timing_type min_pulse_width, in a one-dimensional template over constrained_pin_transition, and the Verilog model carries `$width(posedge GATE, ...)` with the table's middle (1.263 ns) entry. The figures below come from `make lib WORKERS=2` and `make kit-char WORKERS=2` at commit bf433d7. The kit's figures are from its typical (1.20 V, 25 C) and slow (1.08 V, 125 C) Liberty files.

| cell and corner | 0.0186 ns (ps) | 0.51636 ns (ps) | 1.263 ns (ps) | 2.5074 ns (ps) |
|---|---|---|---|---|
| sentry_pdfsr_1, tt | 414.1 | 421.9 | 510.9 | 660.9 |
| sentry_pdfsr_1, ss | 668.8 | 676.6 | 756.3 | 968.8 |
| sg13g2_dlhq_1, tt | 81.3 | 253.1 | 353.1 | 432.8 |
| sg13g2_dlhq_1, kit typical | 79.8 | 852.1 | 2085.0 | 4138.2 |
| sg13g2_dlhq_1, ss | 128.1 | 354.7 | 520.3 | 664.1 |
| sg13g2_dlhq_1, kit slow | 121.5 | 852.1 | 2085.0 | 4138.2 |

On the Liberty of that run, `signoff run signoff/libsentry.toml --only models` found sentry_pdfsr_1 working at 434.8 ps and disturbed at 289.8 ps against the table's 414.1 ps at tt, and working at 702.2 ps and disturbed at 468.1 ps against 668.8 ps at ss, all at slew 0.0186 ns.

Leakage comes from operating points, because a transient from power-up settles a bistable cell in one stored state only, and the nodesets give both. The first layout of sentry_celem2_1 did not settle within a 20 ns transient hold with unequal inputs. The redrawn cell does: in a run at commit 7fc4144 (the deck of test_celem2_leakage_against_a_long_hold with A high, on build/extracted/sentry_celem2_1.spice) the transient read 159.5 pW, equal to the operating point of that state with Q low, and 154.0 pW with Q high.

## Cross-checks

| figure | compared with | test |
|---|---|---|
| cell_rise of sg13g2_inv_1 at 0.3294 ns and 0.0648 pF | the kit's typical Liberty (0.3633 ns), within 15 % | tests/test_characterize.py, test_inv_1_against_the_kit_liberty |
| input capacitance of sg13g2_inv_1 | gate area times the oxide capacitance of the kit's models (4.03 fF), between 0.6 and 1.3 times | test_inv_1_input_capacitance_by_hand |
| leakage of sentry_celem2_1 with both inputs low | a 20 ns transient hold, within 5 % | test_celem2_leakage_against_a_long_hold |
| delays of sentry_celem2_1 at 0.3294 ns, every load | the same simulation at a 0.5 ps time step, within 1 ps (0.018 ps apart in the pytest run of the commit that added the test) | test_time_step_of_the_arc_runs |
| setup and hold of sg13g2_dlhq_1, both data edges, enable slew 0.0186 ns and data slew 1.263 ns | the kit's typical Liberty, within 15 ps and nearer its own entry than the other three | test_dlhq_setup_and_hold_against_the_kit_liberty |
| min pulse width of sentry_pdfsr_1 at tt and enable slew 0.0186 ns, from lib/ | a deck of its own with two PULSE sources in series: 1.1 times the figure takes the new data on both edges, 0.9 times leaves the old level on one | test_pdfsr_pulse_width_against_a_plain_deck |

Delays, transitions, pin capacitance, leakage and energy are also simulated again by `signoff run` (checks arcs, logic and liberty).

## Run time

Every run below characterised on this machine from the extracted netlists of its commit. The committed Liberty is compared with a fresh run by signoff's rebuilt check on every CI run.

| run | cells | workers | jobs | CPU time (s) | wall time (s) |
|---|---|---|---|---|---|
| `make lib` at commit 218d81a, 8 cores | the four library cells | 8 | 246 | 2495 | 380 |
| `make kit-char` at commit 218d81a, 8 cores | sg13g2_inv_1, sg13g2_dlhq_1 | 8 | 110 | 865 | 118 |
| restricted to 2 cores, `taskset -c 0,1`, with the characteriser of commit 817dee4 | sentry_schmitt_1, sentry_celem2_1 | 2 | 100 | 206 | 104 |
| `make lib WORKERS=2` at commit bf433d7, 8 cores, with the pulse width | the four library cells | 2 | 250 | 2767 | 1415 |
| `make kit-char WORKERS=2` at commit bf433d7, 8 cores, with the pulse width | sg13g2_inv_1, sg13g2_dlhq_1 | 2 | 114 | 966 | 490 |
| `make datasheet WORKERS=8` (lib) at commit b738fae, 8 cores | the seven library cells | 8 | 576 | 4812 | 685 |
| `make datasheet WORKERS=8` (kit-char) at commit b738fae, 8 cores | sg13g2_inv_1, sg13g2_dlhq_1 | 8 | 114 | 998 | 156 |
| `make datasheet WORKERS=8` (lib) at commit 62b029c, 8 cores shared with other runs | the nine library cells | 8 | 766 | 5709 | 1313 |
| `make datasheet WORKERS=8` (kit-char) at commit 62b029c, 8 cores shared with other runs | sg13g2_inv_1, sg13g2_dlhq_1 | 8 | 114 | 901 | 220 |
| `make datasheet WORKERS=4` (lib) at commit c96474f, 8 cores shared with other runs | the nine library cells | 4 | 766 | 6718 | 1898 |
| `make datasheet WORKERS=4` (kit-char) at commit c96474f, 8 cores shared with other runs | sg13g2_inv_1, sg13g2_dlhq_1 | 4 | 114 | 901 | 227 |

The simulations and CPU time of each cell in the run at c96474f:

| cell | simulations at one corner | CPU time at tt (s) | CPU time at ss (s) |
|---|---|---|---|
| sentry_schmitt_1 | 16 | 48.8 | 44.2 |
| sentry_celem2_1 | 34 | 100.3 | 103.1 |
| sentry_acelem2_1 | 34 | 93.4 | 94.1 |
| sentry_celem3_1 | 56 | 188.0 | 177.7 |
| sentry_celem2r_1 | 66 | 247.4 | 248.2 |
| sentry_handshake_1 | 34 | 147.1 | 131.9 |
| sentry_mutex_1 | 61 | 595.4 | 561.6 |
| sentry_pdfsr_1 | 469 at tt, 485 at ss | 1067.8 | 1185.0 |
| sentry_hlrlatch_1 | 449 at tt, 466 at ss | 856.2 | 828.0 |
| sg13g2_inv_1 | 16 | 16.6 | 15.6 |
| sg13g2_dlhq_1 | 424 at tt, 442 at ss | 432.5 | 436.0 |

Almost all of a latch's time goes into the four setup and hold tables and the pulse width search, about ten simulations a table point. The nine cells took 6718 CPU-s at both corners in the run at c96474f, of which sentry_pdfsr_1 took 2253 and sentry_hlrlatch_1 1684, above the budget of about 2,500 CPU-s. The machine was shared with other runs, and the same cells took 5709 CPU-s in the run at 62b029c, before sentry_mutex_1 had its grant stage. The pulse width search added 72 and 76 simulations (107 and 151 CPU-s) to sentry_pdfsr_1 at tt and ss, against the run at 218d81a. The figure stands in signoff/pending until the constraint searches are made cheaper (a coarser time step away from the edges, or fewer simulations a point).
