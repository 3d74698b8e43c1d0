Design review
=============

Before design work the plan was given to reviewers who had no part in it. Each row below is a fault that they showed with a failing case, the fix taken into the plan, and the test or run that covers it. Where that test does not exist yet, the row of signoff/pending that stands for it is named instead. Row R8.1 comes from a second reading of the plan and the specification, in which nothing was simulated. Rows CR1 to CR5 come from the review of the changes made after the first four cells had been measured (a hardened latch, a resized Schmitt inverter, area goals, a timed block, a new Liberty form and a Makefile that makes its own Python environment). Rows M1 to M8 are faults that the measurement of the first four cells on a clean clone of commit ac88a7f found in the driver, the template deck, the characteriser and the checks, with the repair made and the test that covers it. Rows W1 to W9 are faults that the rebuilt block met in the tools, the flow and its own design, with the way round them and its test.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - DR1
     - The extracted netlist writes each transistor as a subcircuit call, which KLayout's plain SPICE reader turns into calls of empty circuits. The channel graph then has no edge, and the keeperless C-element passes the hold-state rule with a false zero.
     - high
     - The hold-state deck reads through a reader delegate that makes sg13_lv_nmos and sg13_lv_pmos calls MOS4 devices. A circuit with no MOS device is an error.
     - decks/sentry_holdstate.rb reads through its own NetlistSpiceReaderDelegate, which makes sg13_lv_nmos and sg13_lv_pmos calls MOS4 devices with W and L. The cases no_mos, empty_circuit, unknown_model, missing_subcircuit, garbage_line and truncated of tests/cases/HOLD.input exit 2. HOLD.float/celem2_keeper_removed (the fault patch drawn and extracted by signoff) gives HOLD.float alone, and the fault entry celem2_keeper_removed_hold was caught in `signoff run signoff/libsentry.toml --only faults` at commit 4c0538e. tests/test_hold.py, test_kit_device_count, reads 924 MOS devices from sg13g2_stdcell.spice, one for each transistor line.
   * - DR2
     - A pin of ordinary width moved 0.01 um off its track still holds a Via1 landing, so an access-point test alone passes it.
     - high
     - A separate on-track rule: the label sits on a track crossing and the Metal1 under it is centred there across its narrow side within 0.005 um.
     - The layout library refuses such a pin when a cell is drawn (tests/test_layout.py, test_pin_shape_off_track). The deck rule TPL.pin_on_track has its cases in tests/cases/TPL.pin_on_track, among them pin B of sentry_celem2_1 moved 0.01 um in x and in y at its usual width (tests/test_template_cases.py). The fault pin_off_track of signoff/libsentry.toml applies tests/faults/pin_off_track.patch and must make `make qa-library` print TPL.pin_on_track.
   * - DR3
     - On 2 cores the first characterisation plan took about 59 minutes and signoff with five fault entries about 70, past the 120-minute limit.
     - high
     - Batched loads, one thread a run, setup and hold by secant search, a counted run list and a 2-core column in the CI budget.
     - The characteriser counts its runs before the first simulation and prints the CPU time of each cell (libsentry/characterize/run.py). Its time on 8 cores and restricted to 2 cores is in doc/characterisation.md, and the CI time in doc/ci_time.md (2351 s on 8 cores at commit 6df7a49, and 600 s on 8 and 1571 s on 2 cores with four cells at commit 9bc0232). The projection for all nine cells is over the characterisation budget and stands in signoff/pending (brief:characterise:budget).
   * - DR4
     - The ihp-sg13g2 platform ignores ADDITIONAL_LIBS, so Yosys does not know the library's cells and synthesis stops.
     - medium
     - The block gives the library's Liberty in ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. The first block was built with a statetable internal node IQ, at which Yosys stopped, so its synthesis read the cells as blackboxes. Since the fix of CR3 Yosys and every OpenROAD step read the Liberty.
     - tests/test_block.py reads the synthesised netlist and fails when a library cell was mapped away or has fewer than two instances, and signoff's routed check finds every cell used as drawn (doc/block.md).
   * - DR5
     - Verilog built from fresh Liberty can differ from the committed file by one token although the Liberty agrees within its tolerance.
     - medium
     - Verilog is written after characterisation from the committed typical Liberty. Until then it holds the function alone.
     - cells/CELL/CELL.v is written by libsentry.views.verilog from the committed lib/sentry_tt_1p20V_25C.lib and names it on its first line. [[rebuilt]] compares it with build/verilog/CELL.v in `signoff run`, and tests/test_verilog.py checks that a Liberty file under build/ is refused.
   * - DR6
     - Under a layout fault signoff probes only labelled inner nets, so a drift bench on the unlabelled state node of the keeperless copy is void.
     - medium
     - Storage nodes are labelled as plain Metal1 text in the top cell and kept out of the LEF.
     - X of sentry_celem2_1 and sentry_acelem2_1, and N1, N2, N3, N3b, N4 and QI of sentry_pdfsr_1, are labelled (tests/test_layout.py, test_state_node_is_labelled_without_pin, for X), and the LEF writer leaves them out (tests/test_lef.py). The fault celem2_keeper_removed of signoff/libsentry.toml applies tests/faults/celem2_keeper_removed.patch, which removes the keeper from the layout and the schematic and keeps X labelled, and must fail spec:celem2_hold_drift. In the run at commit 5ca83a6 (`signoff run signoff/libsentry.toml --only faults`) it failed with a measured drift of 906 mV at tt and 953 mV at ss. Its second entry, celem2_keeper_removed_hold, runs the hold-state rule on the copy and must print HOLD.float. The fault hlrlatch_keeper_removed applies tests/faults/hlrlatch_keeper_removed.patch and must fail spec:hlrlatch_hold_drift. In `signoff run signoff/libsentry.toml --only faults` at commit 5279a42 it failed with a measured drift of 1061.2 mV at tt and 1066.5 mV at ss, on X of sentry_hlrlatch_1 after an upset of L1.
   * - DR7
     - A Via1 landing on Metal1 track 1 or 8 lies 0.095 um from the rail, against 0.18 um in M1.b, so a pin reached only there passes the template deck and fails the kit's DRC.
     - medium
     - Pins and wiring use tracks 2 to 7 (and 11 to 16 in a double cell), and the access-point test keeps the rail spacing.
     - The layout library refuses a pin label on tracks 1 and 8 (tests/test_layout.py, test_pin_on_rail_track_refused). TPL.pin_reach has a pin reached only on track 1 as its past case and one on track 2 as its inside case (tests/cases/TPL.pin_reach, run by tests/test_template_cases.py).
   * - DR8
     - The characterisation budget of 6 minutes on 8 cores was low by a factor of about 2.5.
     - medium
     - Covered by the fix of DR3.
     - As DR3.
   * - DR9
     - A keeper with 20% margin at ss and 125 C loses at fs and -40 C, where a two-high PMOS stack no longer overpowers it.
     - medium
     - Keepers are sized at -40 C with the fs and sf models, for a stack current of at least 1.2 times the keeper's with the state node at VDD/2.
     - benches/celem2_keeper_sizing.py simulates sentry_celem2_1 and sentry_acelem2_1 over tt, ss, ff, fs and sf at -40 C and 125 C and 1.08 V to 1.32 V, and tests/test_keeper_sizing.py runs it and fails below a ratio of 1.2. Its run at commit 7cd9ce5 (`python benches/celem2_keeper_sizing.py`) gave a least ratio of 1.959, the PMOS stack against the NMOS keeper at fs, 1.08 V and -40 C. The spec row keeper_margin runs benches/keeper_flip.sp at tt and ss, -40 C and 125 C, and its least margin in the run at commit 5ca83a6 was 162.9 % at ss and -40 C.
   * - R8.1
     - HOLD.upset upsets only nodes whose stacks can all be off. In the keeperless HLR latch the latch nodes are held by feedback and never upset, while flipping the C-element output is driven back, so the rule reports nothing although a strike on one latch leaves the C-element floating until the next clock.
     - medium
     - The rule upsets every storage node, including nodes held by feedback, lets the cell settle and then looks for floating nodes without a keeper. The keeperless HLR copy becomes a rule case.
     - HOLD.upset upsets every storage node, the state nodes and the nets on feedback loops, holds it until the cell settles and then releases it (doc/holdstate_rule.md). HOLD.upset/hlrlatch_keeper_removed (the fault patch drawn and extracted) gives HOLD.upset alone, on X after an upset of L1, L1B, L2 or L2B, while hlrlatch_keeper and pdfsr give nothing, and hlrlatch_keeper_ratio_0250 and _0246 bracket the rule's keeper bound. The fault entry hlrlatch_keeper_removed_hold runs the rule on the same copy and must print HOLD.upset.
   * - CR1
     - In hold, with D at the other value, a 100 fC strike on the internal CLKB opened TG1 and TG2 together, so the other value reached N1 and N2 at once and Q flipped. The upset rows struck only N1 to QI.
     - high
     - TG1 and TG2 take their clocks from separate buffers, so one strike opens one gate and CE1 masks it. D enters through an inverter and Q is driven by a C-element of QI and N3b. The specification row pdfsr_q_glitch covers every labelled internal node, the clock nodes and the inverted input included.
     - cells/sentry_pdfsr_1 is drawn to this schematic (46 transistors, the output C-element in two fingers a stack) with DB and the four clock nodes labelled. A strike run on the schematic and on the extracted netlist of commit 190b90d, not kept as a bench, struck every labelled internal node with 100 fC in hold, D at the other value, both stored values, at tt and ss, and Q stayed within 0.07 V of its rail, while the same run flipped Q of the earlier single-buffer schematic on a CLKB and on a CLK strike. The upset bench (libsentry/upset.py, a [[bench]] of signoff/libsentry.toml) now strikes every labelled internal node of the extracted netlist in hold, and in the run at commit ed6fa6b (`signoff run signoff/libsentry.toml --only spec`) gave pdfsr_q_glitch = 0 and pdfsr_unrecovered = 0 at tt and ss. tests/test_upset.py runs it on a copy whose output stage is one inverter from QI, which must give pdfsr_q_glitch = 2, and on a copy without the clock-gated inverter, which must give pdfsr_unrecovered = 2.
   * - CR2
     - A ring of C-elements and an inverter whose arc is disabled still gave a loop cut at a C-element arc in OpenSTA, so no path passed that C-element's B input and a check on the loop list fails on every handshake loop.
     - high
     - The block is timed with sta_dynamic_loop_breaking and input delays on a virtual clock at the acknowledge inverters where each loop is opened. `make block` fails when an input pin of a library cell has no constrained path.
     - `make block` runs libsentry.blocktiming on the routed netlist with its parasitics at tt and ss, and fails when an input pin of a library cell has no constrained path or a bundling margin is negative. tests/test_blocktiming.py runs it on the source netlist and on a copy of block/bundling.sdc without the input delay of d, which must fail (doc/block.md).
   * - CR3
     - With function replaced by state_function, with or without internal_node, OpenSTA still listed a port IQ that the statetable itself creates, and Yosys rejected state_function.
     - medium
     - The statetable's internal node is named after the output pin (internal_node "Q").
     - Before any Liberty of the new form was written, the committed Liberty at commit 870b6af was edited to that form for sentry_celem2_1 and sentry_acelem2_1, and `signoff run --only liberty,logic` passed on it (52 and 17 items). After the change, one OpenSTA run on the written Liberty of commit 35df52f listed the pins A, B and Q of both C-elements, A and Y of sentry_schmitt_1, and D, GATE and Q of sentry_pdfsr_1 with the latch's internal IQ and IQN, as the cells' Verilog modules have them. Yosys reads the Liberty in the block's synthesis, which no longer needs the blackbox workaround of DR4.
   * - CR4
     - With PYTHON_EXE unset the environment recipe ran " -m venv", pytest needs the package index, and a failed pip left a directory target that the next run took as done.
     - medium
     - PYTHON_EXE defaults to python3, a stamp is written only after pip succeeds and a half-made environment is removed. The README says that the first `make` installs from the package index.
     - tests/test_env.py runs the environment recipe of the Makefile with a stand-in interpreter whose pip fails or succeeds, and checks that a failed install leaves no build/venv and that the next run starts again. .ci/run calls only `make` and `make test`.
   * - CR5
     - The hardened latch holds about 42 transistors, and 17 double-height sites would need a denser layout than sg13g2_dlhq_1.
     - low
     - The locked area goal of sentry_pdfsr_1 is 18 double-height sites, its first width.
     - sentry_pdfsr_1 keeps its 18 double-height sites (65.318 um2) in the hardened layout, and signoff's goals check holds it to the locked bound.
   * - M1
     - A GDS top cell without a LEF macro, or a macro without a cell, was reported as not checked and the driver exited 0.
     - medium
     - The driver exits 2 and names the cell. With --report-only the cell is a TPL.pair finding in the report, and the deck run on its own stops as well.
     - tests/test_qa.py, test_unpaired_cells_stop, test_unpaired_cells_reported and test_deck_stops_on_unpaired.
   * - M2
     - lef/sentry_sites.lef given beside a cell LEF stopped the driver with "holds no MACRO", and no SITE was checked, so a DoubleHeightSite of 0.48 by 7.555 um passed.
     - medium
     - Every LEF given is read, and every SITE in it is checked against the template for name, class, symmetry and size (TPL.site). `make qa` passes the sites LEF.
     - tests/test_qa.py, test_sites_of_every_lef and test_sites_lef_beside_cell_lef, and the cases of tests/cases/TPL.site.
   * - M3
     - The deck could not be called as the kit's decks are (`klayout -b -r DECK -rd input=X.gds -rd report=R.lyrdb`) and stopped with "no gds given".
     - low
     - The deck takes input, report and lef, finds the template beside itself when none is given and sets the report's top cell. The usage is in the README.
     - tests/test_qa.py, test_deck_called_like_kit_decks and test_deck_inputs_missing.
   * - M4
     - TPL.tap gave 59 findings in 26 kit cells, 53 of them on device Activ within 0.2 um of an intact tap strip.
     - medium
     - The rule judges the strip itself: Activ missing from it, Activ joined to it outside the cell, and a moved edge. Activ joined from inside the cell is a device's when it is at least 0.15 um wide (Act.a) and stays off both side edges.
     - The eleven new cases of tests/cases/TPL.tap, each just past or just inside a limit (tests/test_template_cases.py). The kit run of doc/kit_template_findings.md at commit a90489d keeps the 6 findings of missing tap contacts and has no other.
   * - M5
     - block/check_double_height.tcl passed with "0 instances checked" when it found no double-height instance, and block/make_tracks.tcl had no check at all.
     - medium
     - The double-height check fails when it checked no instance. make_tracks.tcl compares the pitch and offset of every routing layer with the technology LEF and fails when the core origin is off the Metal1 and Metal2 tracks.
     - tests/test_block_hooks.py runs both scripts in OpenROAD on small designs: no instance, an odd row, an offset row, R90 and MXR90 fail, every allowed orientation on an even row passes, and a Metal2 pitch of 0.49 um or a core 5 nm off the tracks fails.
   * - M6
     - The setup and hold search returned the end of its range (-0.5 ns) when every offset passed, and four hold_falling entries of sentry_pdfsr_1 at tt and five at ss held that value.
     - high
     - The search widens from the neighbouring point's result up to 2 ns either side of the closing edge, a bound that the code states, and a cell that passes or fails at both ends is an error, never a figure. The entries were measured again.
     - tests/test_characterize.py tests the search on stand-in evaluations that pass or fail over the whole range. signoff's arcs check simulates the committed constraints again.
   * - M7
     - The share of rule cases classified as intended was printed and never compared with the specification's 90 %.
     - low
     - Below 90 % the test fails unless signoff/pending lists brief:cases:classified_share with the share. Listed misses do not fail CI on their own.
     - tests/test_template_cases.py, test_classified_share, and its tests on made-up results just below and at 90 %.
   * - M8
     - The hysteresis figure of benches/schmitt_dc.sp had no cross-check and the deck no test, and the own hysteresis bench at ff, fs and sf was not run by `make test`.
     - medium
     - The transient figure is compared with two DC sweeps within 10 mV, and the sizing run over every corner runs in pytest.
     - tests/test_schmitt_dc.py (a copy with weaker feedback just past 100 mV, an input that never switches, a missing and a truncated netlist, and the cross-check) and tests/test_schmitt_sizing.py, test_extracted_cell_meets_its_limits.
   * - W1
     - OpenSTA 3.1.0 cuts one arc of every loop whatever is disabled, and gives the cut arc no delay in its reports and in its SDF. In the routed block it cut hold0 A to Q, which stopped the request clock, and the cut arcs shortened the routed forward latency by 0.129 ns.
     - high
     - Both timing sessions use dynamic loop breaking, every handshake loop is cut at a glue gate with set_disable_timing, and block/loop_arcs.tcl computes the delay of each arc that OpenSTA still cuts and annotates it.
     - tests/test_blocktiming.py, test_loop_arcs_gain_their_delay, and the timing step of `make block`, which fails when an input pin of a library cell has no constrained path.
   * - W2
     - DONT_USE_CELLS did not stop the flow's resizer from replacing a library cell: the reset input's sentry_schmitt_1 became an sg13g2_inv_1.
     - medium
     - Every library cell of the block is dont_touch (block/keep_delays.tcl).
     - tests/test_block.py reads the synthesised and the final netlist and fails when a library cell was mapped away or has fewer than two instances.
   * - W3
     - The power grid's via stacks from the Metal1 rails to the TopMetal1 straps put a Metal2 pad on the middle VDD rail of a double-height cell, which sentry_pdfsr_1 and sentry_hlrlatch_1 cross with their own Metal2. The first routed block with sentry_hlrlatch_1 failed LVS and M2.b with three latches of stage 3 under the strap at x = 70.6 um.
     - high
     - block/strap_keepout.tcl blocks placement over every VDD strap of the core, widened by the Metal2 spacing, and the double-height check fails on an instance within that spacing of a strap.
     - tests/test_block_hooks.py (a latch 1 DBU inside the spacing on either side or under the strap fails, one at the spacing passes, a block without VDD net or strap fails) and signoff's routed check on the block of commit 3a14099.
   * - W4
     - Global placement stopped with RSZ-3006 when it buffered reset_b, which had a dont_touch load (take0/RESET_B).
     - medium
     - The reset C-elements take RESET_B from a Schmitt inverter of their own, so reset_b has no dont_touch load.
     - `make block` at commit 3a14099.
   * - W5
     - The multiplexer select at the pipeline input lies on the request clock's path. OpenSTA timed that clock-as-data path against the latch edge a period later, so its bundling margin came out one period (5 ns) too large.
     - high
     - set_multicycle_path 0 -setup from the two request clocks through the select pins of the input multiplexers.
     - tests/test_blocktiming.py, test_margin_against_the_closing_edge_latency (0.4216 ns worked out against 0.4217 ns reported).
   * - W6
     - Every path that borrows from a latch has zero slack, so report_checks to latch0_0/D showed the d1 path (1.14 ns) and hid the select path (0.55 ns).
     - high
     - The bundling reports list up to 50 paths a clock and take the least margin, and fail when the 50th path still borrows.
     - tests/test_blocktiming.py, test_margin_is_the_least_over_paths_and_clocks_in_either_order and test_margin_report_cut_short_fails.
   * - W7
     - With grant1 also driving three multiplexers, the hand-over overlapped in the gate-level simulation (grant1 fell in 0.170 ns while grant2 rose in 0.158 ns at tt).
     - medium
     - The multiplexers take the passed grant, so each mutex grant drives one gate input.
     - The testbench's overlap check at tt and ss on the routed netlist of commit 48f29b4 (tests/test_blocksim.py).
   * - W8
     - With the input delay of d2 removed, the D pins of latch0 were still timed through d1 and the select, so the timing step passed.
     - medium
     - Every input port must have a constrained path as well as every input pin of a library cell.
     - tests/test_blocktiming.py, test_removed_input_delay_is_caught.
   * - W9
     - A hand-over held both grants above VDD/2 when the falling grant carried more load (219 ps at 65 fF against 1 fF, tt).
     - high
     - Each grant is the NOR of its inverted filter output and the other grant.
     - Spec row mutex_handover_exclusion.
