# Routed block

sentry_block is a four-stage bundled-data micropipeline with a three-bit data word, fed by two requesters through a mutex arbiter, beside a two-phase FIFO of four handshake stages fed by two token requesters through a second mutex arbiter. It is built from the library cells with kit cells as glue, as a user of the library would build one. Each pipeline stage adds one to the word it passes on, so a word d leaves as q = d + 3 (modulo 8). ORFS places and routes the block on the ihp-sg13g2 platform to the final GDS, `make block` then times it, `make block-sim` runs its testbench on the routed netlist, and `signoff run` judges the routed result through [routed].

## Design

### Micropipeline

Every stage has a decoupled four-phase latch controller in the manner of the semi-decoupled and fully decoupled controllers of Furber and Day ("Four-phase micropipeline latch control circuits", IEEE Transactions on VLSI Systems, 1996). It is built from three C-elements (take, hold and send) and drives a register of three latches, which are transparent while their stage holds no token. The circuit is this project's own, and is not claimed to be gate for gate the one of the paper. The even and the odd stages differ in their take element and their register.

| stage | take | register | matched delays in front of take |
|---|---|---|---|
| 0 | sentry_celem2r_1, cleared by reset | sentry_pdfsr_1 | 2 |
| 1 | sentry_celem3_1, waits for the latch enable | sentry_hlrlatch_1 | 2 |
| 2 | sentry_celem2r_1, cleared by reset | sentry_pdfsr_1 | 1 |
| 3 | sentry_celem3_1, waits for the latch enable | sentry_hlrlatch_1 | 2 |

| signal | cell | function |
|---|---|---|
| take[i] | sentry_celem2r_1 take0, take2 | C-element of the stage's request and its empty flag, the input side, low while RESET_B is low |
| take[i] | sentry_celem3_1 take1, take3 | C-element of the stage's request, its empty flag and its latch enable |
| hold[i] | sentry_acelem2_1 hold*i* | A = take[i], B = inverted acknowledge from the next stage; closes the latches |
| send[i] | sentry_celem2_1 send*i* | C-element of hold[i] and the inverted acknowledge, the request to the next stage |
| empty[i] | sg13g2_a21oi_1 empty_flag*i* | NOT(hold[i] AND NOT acknowledge OR send[i]) |
| acknowledge to the previous stage | sg13g2_nand2_1 ack_invert*i* (inverted), sg13g2_and2_1 ack_drive for the arbiter (pipeline_ack) | take AND hold |
| gate[i] | sg13g2_inv_2 gate_drive*i* | NOT hold[i], the latch enable |
| opened[i] | sg13g2_and2_1 open_gate1, open_gate3 | gate[i] AND NOT reset, the third input of take |

The asymmetric C-element follows Q+ = A + B·Q, so A alone sets it and it falls only when A and B are both low. In hold[i], A is take[i] and B is the inverted acknowledge from the next stage. A stage runs through this sequence for every token, with the acknowledge from the next stage written Aout.

| step | transition | enabled when | effect |
|---|---|---|---|
| 1 | take rises | request high, empty high (hold and send low), in stages 1 and 3 also gate high | the token is taken |
| 2 | hold rises | take high, whatever Aout | the latches close |
| 3 | acknowledge rises | take and hold high | the sender may change its data and withdraw the request |
| 4 | send rises | hold high, Aout low | the request leaves for the next stage through the matched delays |
| 5 | take falls | request low, empty low (send high, or hold high with Aout low), in stages 1 and 3 also gate low | the acknowledge falls |
| 6 | hold falls | take low, Aout high | the latches open, since the next stage has closed its own |
| 7 | send falls | hold low, Aout high | the request to the next stage is withdrawn |
| 8 | empty rises | hold and send low | the stage can take the next token |

Steps 1, 3 and 5 form the input handshake and steps 4 and 7 the output handshake. Once send has risen, the input handshake returns to zero without waiting for the next stage, and a stage takes its next token after step 8 even while the next stage still holds Aout high from the last one. hold then rises on take alone while B is still low, which is the one-sided set of the asymmetric C-element. A symmetric C-element in its place would keep the latches open until Aout fell, and the stage would wait for the next stage's return to zero as the simple controller does. The B input holds back only the fall (step 6), so the latches stay closed after take has fallen, until the next stage has taken the word. In that case send waits for Aout to fall before it rises (step 4), because a request must not rise while the previous acknowledge is still high. The term hold AND NOT Aout of the empty flag keeps take high until then. Without it, take could fall while the old acknowledge is still high, and hold would open the latches at once and lose the token.

In stages 1 and 3 the latch enable itself is the third input of take, so the stage takes a token only once its latches are open, and lets the acknowledge fall only once they have closed. In stages 0 and 2 the same order holds only by timing, because gate rises through one inverter while the empty flag waits for send to fall, and falls through one inverter while the request waits for the acknowledge to reach the previous stage. The library has no three-input C-element with a reset, so the stages that use the reset C-element keep the two-input take. The extra input adds no wait that the controller does not have already, because take rises only with empty high, which needs hold low, and falls only after the acknowledge has risen, which needs hold high.

The acknowledge to the previous stage is take AND hold rather than take alone, so the previous stage reopens its latches only after hold has risen. What remains is the gate driver and the latch against the previous stage's reopening path, which contains the previous stage's and2, C-element, gate driver and the latch's D to Q delay (about 1 ns for sentry_pdfsr_1 and 0.6 ns for sentry_hlrlatch_1 at tt). The same holds for a requester, which may change its word once its acknowledge has risen and withdraw its request, which turns the arbiter's multiplexer to the other word. Neither race is checked by the timing step, which has no hold check.

Between the latches of stage i and stage i + 1 an incrementer (sg13g2_inv_1, sg13g2_xor2_1 twice and sg13g2_and2_1 for the carry) adds one to the word. The matched delays are sg13g2_dlygate4sd3_1 cells in the request input of every stage and one in front of req_out. The request of a stage matches the D to Q delay of the previous stage's latch and the incrementer. Behind a sentry_pdfsr_1 register (1.2 to 1.5 ns at ss in the routed block, through the input filter and four C-element stages) the request passes two delay cells (about 0.6 ns each at ss), and behind a sentry_hlrlatch_1 register (about 0.55 ns at ss) it passes one. The HLR latch of stage 3 drives q, so req_out has one delay cell.

### Arbiters

Two requesters share the pipeline input through the data arbiter, and two token requesters share the FIFO input through the token arbiter. Both are built alike, and the data arbiter also selects the word.

| signal | cell | function |
|---|---|---|
| claim1, claim2 | sg13g2_nor2b_1 claim_gate1, claim_gate2 | request AND NOT reset, from the Schmitt inverter's output |
| grant1, grant2 | sentry_mutex_1 arbiter | R1 = claim1, R2 = claim2 |
| pass1, pass2 | sg13g2_nor2b_1 pass_gate1, pass_gate2 | grant1 AND NOT ack2, grant2 AND NOT ack1 |
| entry_request | sg13g2_or2_1 entry_merge | pass1 OR pass2, the request of stage 0 |
| ack1, ack2 | sentry_celem2_1 ack_join1, ack_join2 | C-element of pass*i* and the pipeline's acknowledge (take[0] AND hold[0]), to ack1_out and ack2_out |
| entry_data[2:0] | sg13g2_mux2_1 entry_select0 to entry_select2 | d1 while pass1 is high, d2 otherwise, to the latches of stage 0 |

The token arbiter has the same cells under the names token_claim_gate*i*, token_arbiter, token_pass_gate*i*, token_merge and token_ack_join*i*, and no multiplexer. Its merged request drives REQ_IN of the first FIFO stage, and the output of the first FIFO stage takes the place of the pipeline's acknowledge.

A requester raises its request with its word, and the mutex grants it when the other grant is low. The grant passes to the pipeline only once the other requester's acknowledge has fallen, so that the pipeline's request falls between two requesters, as the four-phase protocol needs. The pipeline takes the word and acknowledges, and the C-element ack_join raises the requester's acknowledge. The requester then withdraws its request, the mutex releases the grant and the pipeline's request falls. The requester's acknowledge falls only once the pipeline's acknowledge has fallen too, and only then can the other requester's grant, which the mutex may have handed over at once, pass to the pipeline. Without the pass gates a grant handed over in this way would keep the pipeline's request high, and the pipeline would take one word for two requests (tests/faults/arbiter_unguarded.patch, see Testbench).

The multiplexer is selected by pass1, not by grant1, so that each grant of the mutex drives a single gate input. In the cell the grant that rises in a hand-over waits for the other to fall (doc/mutex.md), but its Liberty arc is taken with the other grant unloaded, and the Verilog model raises it after that arc's delay alone. Alike grant loads keep the testbench's overlap check true to the cell.

A request never falls before its acknowledge has risen, and its acknowledge needs the grant, so the mutex never sees a request withdrawn while it is still deciding.

### FIFO

The FIFO is a Muller pipeline of four sentry_handshake_1 stages (fifo0 to fifo3). Stage *k* takes REQ_IN from the output of stage *k* - 1 and ACK_OUT from the output of stage *k* + 1, so its output follows its input once the next stage has passed the previous transition on. Every transition of the input request is a token, the four stages hold up to four tokens, and each four-phase request of a token requester enters as two tokens, its rise and its fall. The first stage's output is the acknowledge to the token arbiter, and the last stage's output is token_req_out. The token receiver acknowledges every transition, so token_ack_in follows token_req_out and is the ACK_OUT of the last stage.

| signal | cell | function |
|---|---|---|
| fifo[*k*] | sentry_handshake_1 fifo*k* | REQ_OUT of stage *k* |
| fifo_ack[0] to fifo_ack[2] | sg13g2_nand2b_1 fifo_link0 to fifo_link2 | fifo[*k* + 1] OR reset, to ACK_OUT of stage *k* |
| fifo_ack[3] | sg13g2_nand2_1 fifo_end | token_ack_in OR reset, from the Schmitt inverter's output |

### Ports and reset

| port | direction | function |
|---|---|---|
| req1_in, req2_in | input | requests of the two requesters, data valid on d1 and d2 |
| d1[2:0], d2[2:0] | input | words of the two requesters |
| ack1_out, ack2_out | output | acknowledges to the two requesters |
| req_out | output | request to the receiver, data valid on q |
| ack_in | input | acknowledge from the receiver |
| q[2:0] | output | data to the receiver, the requester's word + 3 modulo 8 |
| token1_req_in, token2_req_in | input | four-phase requests of the two token requesters |
| token1_ack_out, token2_ack_out | output | acknowledges to the two token requesters |
| token_req_out | output | FIFO output, one token for every transition |
| token_ack_in | input | acknowledge from the token receiver, equal to token_req_out once it has taken a token |
| reset | input | empties the pipeline, both arbiters and the FIFO while high |

Every asynchronous input passes a sentry_schmitt_1, and port buffers are turned off (DONT_BUFFER_PORTS) because a kit buffer in front of a Schmitt inverter would take the slow edge without hysteresis.

Reset passes two sentry_schmitt_1 in parallel. The first (schmitt_clear) drives RESET_B of take0 and take2, which clears them whatever their inputs. The second (schmitt_reset) drives reset_b. It holds the inverted acknowledge of every pipeline stage low through sg13g2_and2_1 gates, so that hold and send fall once take has fallen, and in stages 1 and 3 it also holds the request, the empty flag and the latch enable at the inputs of take low, because a C-element without a reset falls only when all its inputs are low. It holds the four claims low, so every grant falls and the acknowledge C-elements fall once the pipeline's and the FIFO's acknowledges have. It also holds ACK_OUT of every FIFO stage high while the first stage's request is low, so the stages fall one after the other. The pipeline, both arbiters and the FIFO are then empty, which the testbench checks with reset high. The reset inputs of the C-elements have a Schmitt inverter of their own because the resizer must buffer reset_b, which has 18 loads, and OpenROAD cannot insert a buffer on a net with a dont_touch load (RSZ-3006 in global placement). The neighbours must hold their requests and acknowledges low while reset is released.

## Timing

The control loops have no clock, so the block is timed in two OpenSTA sessions by `python -m libsentry.blocktiming` (block/timing.tcl), at tt and at ss, on the final netlist with its extracted parasitics.

| session | constraints | pins it times | also reports |
|---|---|---|---|
| loops | block/constraint.sdc | inputs of the C-elements, the mutexes and the handshake stages | forward latency from each request to its output |
| latches | block/constraint.sdc and block/bundling.sdc | inputs of the latches and Schmitt inverters, and every input port | bundling margins |

block/constraint.sdc is also the flow's constraint file. It cuts every loop at a glue arc with set_disable_timing, and puts input delays on a virtual clock (handshake, 5 ns) at the outputs of those gates, where the paths through the library cells start, and at ack_in, token_ack_in and reset. Output delays are set at req_out, token_req_out and the four acknowledges. Without the cuts OpenSTA unrolls the loops and takes over 30 s for each report.

| loop | cut at |
|---|---|
| acknowledge from the next pipeline stage | A and B of ack_invert |
| empty flag of a pipeline stage | A1 and B1 of empty_flag |
| latch enable that take waits for in stages 1 and 3 | A of open_gate |
| other requester's acknowledge in either arbiter | A of pass_gate and token_pass_gate |
| acknowledge between two FIFO stages | A_N of fifo_link |

The forward latency of a request through the empty pipeline or FIFO is bounded by set_max_delay, which covers both edges of the request, with 9.9 ns from req1_in and req2_in to req_out and 2.0 ns from token1_req_in and token2_req_in to token_req_out. Each bound is the latency of the routed block at ss (8.959 ns from req1_in and 1.795 ns from token1_req_in, see Results) plus 10 %, rounded up to 0.1 ns. The bounds hold for a request that the mutex grants at once. A request that meets the other requester's grant waits for that requester's whole handshake, and one that meets the other request within the mutex's resolution window waits for the mutex to resolve (see below).

block/bundling.sdc models a word that enters an empty pipeline as a clock on the requester's request (request1 on req1_in, request2 on req2_in), propagated through the arbiter and the controllers to the latch enables. A requester changes its word with the rising request, and q must settle before req_out rises (an output delay with req_out as its reference pin). The bundling margin of a stage is the time from the data's arrival at the latch, plus its setup time, to the closing edge of the latch's GATE, and that of the output is the time from q settling to req_out rising. The two clocks are logically exclusive, because the arbiter passes one requester at a time and the multiplexer then selects that requester's word, so the word of one requester is never captured by the other's request.

The multiplexer's select (pass1) is itself on the clock's path, and the same rising request that switches it later closes the latches of stage 0. OpenSTA times a clock used as data from one clock edge to the next latch edge, which would give the select a whole period more than it has, so block/bundling.sdc moves that check back by one period with set_multicycle_path 0 on paths from the rising request clocks through the select. This race, from pass1 through the multiplexer against pass1 through entry_merge, the two matched delays, take0, hold0 and gate_drive0, sets the margin of stage 0. A path that borrows from the latch has zero slack whatever its margin, so each bundling report lists up to 50 paths of each clock, the margin is the least over them, and the step fails when the last of 50 paths of a clock still borrows, because a path with a smaller margin could then have been left out.

OpenSTA's levelizer cuts one arc of every loop whatever the constraints disable (row CR2 of doc/design_review.rst), and which arc follows the netlist's order. In the routed netlist of the first design it cut hold0 A to Q, which lies on the request clock's path. In the present one it cuts 19 arcs, among them C to Q of take1 and take3 and REQ_IN to REQ_OUT of every FIFO stage. Both sessions therefore break loops dynamically (sta_dynamic_loop_breaking), which lets paths pass the cut arcs. OpenSTA also leaves a cut arc without a delay, so a path through it gained no time, and the latency of the first routed netlist was short by the delay of hold0. block/loop_arcs.tcl works out the delay of every cut arc with report_dcalc, from the arc's own input slew and load, and annotates it from an SDF file in both sessions. tests/test_blocktiming.py shows that the cut arcs of the source netlist have zero delay before the annotation and a delay after it. OpenSTA 3.1.0 crashes when a propagated clock runs through uncut handshake loops with dynamic loop breaking, which is why the sessions are two. With the loops cut at glue arcs, the latches session has run with dynamic loop breaking at tt and ss, on the source and on the routed netlist, without a crash. The flow never sees the request clocks, because clock tree synthesis would build trees through the handshake logic, and it crashes there.

`make block` fails when an input pin of a library cell instance or an input port has no constrained path in the session that times it, when a bundling margin is negative, when a forward latency exceeds its max delay or has none, or when OpenSTA does not finish its report. tests/test_blocktiming.py runs the same check on the source netlist without parasitics, and with the input delay of d2, of token_ack_in or of reset removed, each of which must fail. It also compares the margin of latch0_0 at tt with one worked from OpenSTA's clock latency report: the latency of the closing edge from the rising request, less the setup time and the arrival of the select's change, plus the common path pessimism that OpenSTA gives back at both latch edges (0.4216 ns against 0.4217 ns on the source netlist at commit 48f29b4).

The longest path of the handshake clock takes 4.66 ns in the flow's final report (report_clock_min_period in 6_finish.rpt), within its 5 ns period, so repair_timing finds no setup violation at the floorplan or after global routing. The timing step does not judge the slack of the handshake clock, only that every library cell input and input port has a constrained path.

### Mutex resolution

Two requests that reach a mutex within its resolution window leave its cross-coupled pair metastable, and which grant rises is decided by noise, not by a timing arc. The Liberty has no arc for this case, so neither session times it. The resolution time is covered by the mutex_metastability bench of signoff (doc/mutex.md), which measures tau at tt and ss on the extracted netlist, and by the mutex's filter, which holds both grants low until the pair has resolved. The block gives the mutex no settling allowance and needs none: no grant is sampled at a fixed time, and the pass gate, the pipeline and the acknowledge C-element wait for the grant however late it rises. A contested request therefore costs latency, which grows as tau times the logarithm of the inverse of the requests' offset, and never a lost or a double grant. The latency bounds and the bundling margins above hold for uncontested requests. The gate-level simulation cannot show metastability either, because the mutex's Verilog model grants R1 when both requests rise at one time.

## Testbench

block/testbench.v runs six processes at once. Each requester sends 48 words and the receiver takes all 96. Each token requester makes 32 four-phase requests and the token receiver acknowledges all 128 transitions of token_req_out. The words and every gap, from 0 to 20 ns in steps of 10 ps, come from a plan that `python -m libsentry.blocksim` draws with a fixed seed (1) and the testbench reads with $readmemh. A requester puts its word on d1 or d2 together with its rising request and holds it until its next request, and each receiver raises or toggles its acknowledge after its gap. The testbench logs every rising request of either requester, every rising edge of req_out with q, every edge of the four grants and every transition of token_req_out, wanted or not, so a word or token passed twice shows as one too many. Every wait for a handshake edge polls every 0.1 ns at most 4000 times, so a hang ends the run after 400 ns of simulated time in that wait.

The judge takes the order of the words from the order in which the grants of the data arbiter rose. The *n*th word to arrive must be the next word of the requester whose grant rose *n*th, plus 3.

| check | fails when |
|---|---|
| reset | an output is not low with reset high or after its release, or take, hold or send of a pipeline stage, a grant or an acknowledge C-element of either arbiter, or a FIFO stage is not low with reset high |
| grants | a grant is unknown, rises while the other grant of its mutex is high, rises before its request, or rises more or fewer times than its requester asked |
| words | a word arrives other than the requester's word + 3, with an unknown bit, out of order, twice or not at all, or a requester sends other than its planned words |
| tokens | token_req_out does not alternate from 1, a token leaves before its grant, or the FIFO passes more or fewer than two transitions for every granted request |
| hang | a handshake edge does not come within 4000 polls |
| end | an output is not low 100 ns after the last handshake |
| run | a model is missing, the testbench does not compile, vvp fails or writes an unexpected line, or OpenSTA does not write the SDF |

libsentry.blocksim compiles the netlist with the library's models (cells/*/*.v) and the kit's models under Icarus Verilog 13 (-g2012 -gspecify -ginterconnect). The kit's models do not compile as they are, because Icarus refuses ifnone on an edge-sensitive path ("sorry: ifnone with an edge-sensitive path is not supported"), and there is no FUNCTIONAL switch in them. The driver therefore copies the kit modules that the netlist uses and reduces each specify block to plain paths, such as (A => Y) = 0, for the SDF to annotate. block/sdf.tcl writes the SDF at each corner from the netlist and its parasitics, without constraints, so the inputs switch with ideal edges as the testbench drives them, and with the cut loop arcs annotated. The driver keeps the larger of each min::max pair, merges OpenSTA's entries for the rise and the fall of one pin pair into one IOPATH (a single value would stand for both), drops conditional paths, timing checks and interconnect to top-level ports, which Icarus does not annotate, and fails on a cell delay of zero. Icarus does not run timing checks, so the latch's setup and hold are not checked in simulation, only their consequence on the words.

`make block-sim` simulates the routed netlist, and `make block-sim-source` the structural netlist without parasitics. tests/test_blocksim.py runs the routed netlist at tt and ss after `make block`, and checks the log parser and judge on made-up logs: a changed, unknown, missing, duplicated and reordered word, overlapping grants of either arbiter, grants that touch without overlap, a request never granted, a second grant, a grant before its request, an unknown grant, a lost, duplicated or repeated FIFO transition, a token that leaves before its grant, an output or controller left high, unknown or missing at reset, a hang, an unfinished run and a garbled line, and the SDF cleaning with a zero delay. Two planted faults are simulated on the structural netlist. tests/faults/block_data_swapped.patch swaps bits 0 and 1 between stages 1 and 2, and must give changed words. It is a [[fault]] entry of signoff/libsentry.toml whose command simulates the structural netlist, because a routed copy would need a whole ORFS run. tests/faults/arbiter_unguarded.patch lets each pass gate ignore the other requester's acknowledge, and must give lost or changed words. It is applied by the test only.

## Flow

| file | contents |
|---|---|
| block/sentry_block.v | netlist |
| block/constraint.sdc | flow and handshake constraints |
| block/bundling.sdc | request clocks for the bundling check |
| block/timing.tcl | OpenSTA session of the timing step |
| block/loop_arcs.tcl | delays of the arcs that OpenSTA's levelizer cuts |
| block/sdf.tcl | SDF for the testbench |
| block/testbench.v | testbench |
| block/config.mk | ORFS configuration |
| block/keep_delays.tcl | keeps the matched delays and library cells through every resizer step |
| block/release_delays.tcl | releases them for the power grid's global connections |
| block/make_tracks.tcl | routing tracks with the tech LEF pitches (Metal1 0.42 horizontal, Metal2 0.48 vertical, offset 0) |
| block/strap_keepout.tcl | placement blockage under every TopMetal1 VDD strap |
| block/check_double_height.tcl | placement check for double-height instances |

`make block` builds the cells, empties build/block and runs ORFS with its work and result folders there. Yosys and every OpenROAD step read the library's Liberty from lib/ (ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS), the LEF and GDS from build/lef and build/gds, and the sites from lef/sentry_sites.lef. The first block read the library cells as blackboxes in synthesis, because Yosys rejected the C-elements' statetable while its internal node was named IQ, and rejected state_function in place of function. With the internal node named after the output pin (statetable ("A B", "Q") with internal_node "Q" and function "Q" on the pin) Yosys reads the Liberty, and OpenSTA times the cell as a C-element, with arcs from A and B to Q and no latch group, so the blackboxes were dropped. The library cells are on DONT_USE_CELLS, so the resizer never adds them, and pin swapping is turned off (SKIP_PIN_SWAP) because OpenROAD's pin-swap move crashes on a statetable cell whose output function is its own internal node. DONT_USE_CELLS does not stop the resizer from replacing a library cell, and in the first run of this design it swapped the reset Schmitt inverter for an sg13g2_inv_1. block/keep_delays.tcl therefore sets the matched delays and every library cell instance dont_touch before the floorplan's repair, and tests/test_block.py fails when a library cell instance of the source is missing from the synthesised or the final netlist. OpenROAD leaves dont_touch instances out of global connections, so block/release_delays.tcl releases them for the power grid step and block/keep_delays.tcl sets them again after it. `make block` checks the lines of both scripts in the logs and fails on OpenROAD's warning that a dont_touch instance was skipped in the power grid's global connections.

The die is 96.0 by 98.28 um and the core runs from (19.2, 18.9) to (76.8, 79.38), 16 rows of CoreSite, over which ORFS adds 8 rows of DoubleHeightSite for the latches. The core origin lies on the Metal1 and Metal2 track grid, so the pin access points of the cells lie on the router's tracks in every row and orientation. The core is larger than the logic needs because the platform's power grid refused a core 48 um wide (PDN-0185, which asks for 40 um of TopMetal1 straps after a 13.6 um offset). The fill cells are sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells break M1.b.

The power grid joins the Metal1 rails to each TopMetal1 strap with a via stack on every rail under the strap, and each stack has a Metal2 pad on its rail. The middle rail of a double-height cell is VDD, and both sentry_pdfsr_1 and sentry_hlrlatch_1 cross it with their own Metal2, so a pad on it shorts internal nets and the GATE pin to VDD. In the first run of this design the three sentry_hlrlatch_1 of stage 3 sat under the VDD strap at x = 70.6 um. The routed check then failed LVS, with extra devices on VDD and gate[3] among the unmatched nets, and found four M2.b errors inside those latches. block/strap_keepout.tcl therefore adds a placement blockage over every VDD strap of the core, widened on both sides by the Metal2 spacing (0.21 um), before the first global placement, and `make block` fails when its line with the number of straps is missing from the log. VSS straps need no blockage, because their stacks land only on VSS rails, which are the outer rails of a double-height cell. OR_SEED is 1 and NUM_CORES comes from nproc unless it is set.

The double-height check runs after detailed placement and again after fill insertion. A double-height instance must start on an even row counted from the core's bottom, the row there must be R0, and its orientation must be R0, MY, MX or R180, which all keep VSS on both outer rails. It must also keep the Metal2 spacing from every TopMetal1 VDD strap over the core. The check prints the number of instances and straps it checked and stops the flow on any misplaced instance, and `make block` fails when its line is missing from either log.

## Results

The figures are from one `make block NUM_CORES=3` run on the tree of commit 48f29b4, followed by `make block-sim`, on this machine, with the Liberty of commit 732eb53.

| figure | value |
|---|---|
| core area | 3483.6 um2 |
| instance area, without fill | 1669 um2 |
| utilisation | 48 % |
| instances, without fill | 103, of which 2 buffers added by the flow |
| fill cells | 477 (427 sg13g2_fill_2, 50 sg13g2_fill_1) |
| wire length | 1670 um |
| vias | 498 |
| detailed route violations | 0 |
| antenna violations | 0 |
| double-height check | 12 instances of 2 masters checked against 1 VDD strap, 0 misplaced, after placement and after fill |
| library cell inputs and input ports timed | 80 of 80 and 13 of 13, at tt and at ss |
| forward latency, req1_in to req_out, worse edge | 5.773 ns at tt, 8.959 ns at ss, max delay 9.9 ns |
| forward latency, req2_in to req_out, worse edge | 5.688 ns at tt, 8.827 ns at ss, max delay 9.9 ns |
| forward latency, token1_req_in to token_req_out, worse edge | 1.236 ns at tt, 1.795 ns at ss, max delay 2.0 ns |
| forward latency, token2_req_in to token_req_out, worse edge | 1.214 ns at tt, 1.788 ns at ss, max delay 2.0 ns |
| first word in simulation, first rising request to req_out rising | 5.032 ns at tt, 7.991 ns at ss |
| first token in simulation, first rising token request to token_req_out rising | 0.854 ns at tt, 1.355 ns at ss |
| words in simulation | 96 of 96 at tt and at ss, none changed, repeated or lost |
| grants in simulation | 96 of the data arbiter and 64 of the token arbiter at tt and at ss, none overlapping |
| FIFO transitions in simulation | 128 of 128 at tt and at ss |

In the simulation 74 of the 96 data grants at tt (71 at ss) and 44 of the 64 token grants at tt (45 at ss) rose within 0.5 ns of the other grant's fall, so most requests were contested and handed over. The closest two requests of the two requesters rose 100 ps apart at tt, far outside the mutex's resolution window.

| cell | instances |
|---|---|
| sentry_schmitt_1 | 8 |
| sentry_celem2_1 | 8 |
| sentry_acelem2_1 | 4 |
| sentry_celem3_1 | 2 |
| sentry_celem2r_1 | 2 |
| sentry_pdfsr_1 | 6 |
| sentry_hlrlatch_1 | 6 |
| sentry_handshake_1 | 4 |
| sentry_mutex_1 | 2 |
| sg13g2_and2_1 | 14 |
| sg13g2_buf_1 | 2 (added by the flow on reset_b) |
| sg13g2_dlygate4sd3_1 | 8 |
| sg13g2_nor2b_1 | 8 |
| sg13g2_xor2_1 | 6 |
| sg13g2_a21oi_1 | 4 |
| sg13g2_inv_2 | 4 |
| sg13g2_nand2_1 | 4 |
| sg13g2_inv_1 | 3 |
| sg13g2_mux2_1 | 3 |
| sg13g2_nand2b_1 | 3 |
| sg13g2_or2_1 | 2 |

The least bundling margin of each stage, over its three bits, on the routed netlist with parasitics:

| stage | tt (ns) | ss (ns) |
|---|---|---|
| 0 | 0.434 | 0.678 |
| 1 | 1.732 | 2.616 |
| 2 | 1.682 | 1.816 |
| 3 | 2.299 | 2.239 |
| output | 2.185 | 2.013 |

The margin of stage 0 is set by the multiplexer's select. Its data paths from d1 and d2 have more (1.201 ns and 1.050 ns at tt, 1.777 ns and 1.546 ns at ss, least over the three bits).

The simulated latency of the first word is shorter than the timed one because the testbench drives the requests with ideal edges, while the timing step gives every input a 1 ns transition, and because the timed figure is the worse of the two edges. ORFS's own `make lvs` is not used, and the block's timing and density are not judged by `signoff run`. `signoff run signoff/libsentry.toml --only routed,faults` on the tree of commit 48f29b4 passed the routed check (11 of 11 items) and all six fault entries, block_data_swapped with the exit code 2 of its make command and the line "arrived as".
