# Routed block

sentry_block is a small structural netlist that proves the library cells place, route and pass DRC and LVS in a real design. It contains an eight-stage two-phase FIFO control, Schmitt inverters on its asynchronous inputs and a four-bit latch register clocked from a port. ORFS runs it on the ihp-sg13g2 platform to the final GDS, and `signoff run` judges the result through [routed].

## Design

Stage i of the FIFO control drives state[i] from the request state[i-1] and the inverted acknowledge !state[i+1], as in a Muller pipeline. Stage 0 takes the request from req_in and stage 7 takes its acknowledge from ack_in, so ack_out is state[0] and req_out is state[7]. A stage holds a token when its state differs from that of the next stage.

Even stages are sentry_celem2_1. Odd stages are sentry_acelem2_1 with the AND of the two stage inputs on A and their OR on B, which sets Q when both inputs are high and clears it when both are low, so it performs the same C-element function. Both inputs of every stage pass an sg13g2_and2_1 with reset_b, so a reset clears every stage and leaves the pipeline empty (all states low). The neighbours must hold req_in and ack_in low while reset is released.

req_in, ack_in and reset each pass a sentry_schmitt_1 first. Its inversion is used directly for ack_in (stage 7 wants !ack_in) and for reset (reset_b), and an sg13g2_inv_1 restores the sense of req_in. Port buffers are turned off (DONT_BUFFER_PORTS) because a kit buffer in front of a Schmitt inverter would take the slow edge without hysteresis.

The register is four sentry_pdfsr_1 latches, transparent while gate is high. They are double-height cells, and ORFS gives them rows of DoubleHeightSite (ADDITIONAL_SITES), on even rows of the core with VSS outside.

| port | direction | function |
|---|---|---|
| req_in | input | request from the sender, through a Schmitt inverter |
| ack_out | output | acknowledge to the sender (state[0]) |
| req_out | output | request to the receiver (state[7]) |
| ack_in | input | acknowledge from the receiver, through a Schmitt inverter |
| reset | input | clears every stage while high, through a Schmitt inverter |
| gate | input | register clock, latches transparent while high |
| d[3:0] | input | register data |
| q[3:0] | output | register outputs |

## Constraints

block/constraint.sdc clocks gate at 5 ns, with 1 ns of input delay on d and 1 ns of output delay on q. The handshake ports (req_in, ack_in, reset, req_out and ack_out) are false paths, and the asynchronous inputs have a 1 ns input transition. The handshake loops are broken with set_disable_timing at the acknowledge input (A to X) of every ack_gate. The FIFO control has no clock and is left untimed, so only the slew, capacitance and fanout limits apply to it. OpenSTA's loop search does not honour disabled arcs, so check_setup still reports 13 combinational loops, and the floorplan log warns about the five handshake ports that have no input or output delay.

## Flow

| file | contents |
|---|---|
| block/sentry_block.v | netlist |
| block/constraint.sdc | constraints |
| block/config.mk | ORFS configuration |
| block/make_tracks.tcl | routing tracks with the tech LEF pitches (Metal1 0.42 horizontal, Metal2 0.48 vertical, offset 0) |
| block/check_double_height.tcl | placement check for double-height instances |

`make block` builds the cells (`make all`), empties build/block and runs ORFS with its work and result folders there. The final files are build/block/results/ihp-sg13g2/sentry_block/base/6_final.gds and 6_final.odb, and the synthesised netlist is 1_2_yosys.v in the same folder. tests/test_block.py reads that netlist and fails when a library cell was mapped away or has fewer than two instances, so `make block` must run before pytest.

The library LEF and GDS come from build/lef and build/gds, the sites from lef/sentry_sites.lef and the Liberty from lib/ through ADDITIONAL_TYP_LIBS and ADDITIONAL_SLOW_LIBS. Yosys cannot read the project's Liberty, because `read_liberty -wb` and abc both stop at the statetable function "IQ" of the C-elements. The Yosys steps of ORFS (the make goals do-yosys and do-yosys-canonicalize) therefore leave the Liberty out and read the cells as blackboxes from their Verilog models (SYNTH_BLACKBOXES), and every OpenROAD step reads the Liberty. The library cells are also on DONT_USE_CELLS, so the resizer never adds or swaps them.

The die is 96.0 by 98.28 um and the core runs from (19.2, 18.9) to (76.8, 79.38), 16 rows of CoreSite, and ORFS adds 8 rows of DoubleHeightSite over them for the latches. The core origin lies on the Metal1 and Metal2 track grid, so the pin access points of the cells (Metal1 tracks y = 0.42 k and Metal2 tracks x = 0.48 k from the cell origin) lie on the router's tracks in every row and orientation. The core is larger than the logic needs because the platform's power grid refused a core 48 um wide (PDN-0185, which asks for 40 um of TopMetal1 straps after a 13.6 um offset), and the height was made alike for the TopMetal2 straps. The fill cells are sg13g2_fill_1 and sg13g2_fill_2 only, because the kit's decap cells break M1.b. OR_SEED is 1 and NUM_CORES comes from nproc. Runs on 8 and on 2 cores gave the same database at every stage.

The double-height check runs after detailed placement and again after fill insertion (POST_DETAIL_PLACE_TCL and POST_FILLCELL_TCL). A double-height instance must start on an even row counted from the core's bottom, the row there must be R0, and its orientation must be R0, MY, MX or R180, which all keep VSS on both outer rails. The check prints the number of instances it checked and stops the flow on any misplaced instance. `make block` fails when the check's line is missing from either log.

## Results

The figures are from one `make block` run on the tree of commit 7022a77, on this machine (nproc 8). The flow's stages took 27 s of wall time.

| figure | value |
|---|---|
| core area | 3483.6 um2 |
| instance area, without fill | 704.0 um2 |
| utilisation | 20.2% |
| instances, without fill | 52 |
| fill cells | 776 |
| wire length | 799 um |
| vias | 224 |
| detailed route violations | 0, after two iterations |
| antenna violations | 0 |
| setup and hold violations | 0 |
| double-height check | 4 instances of 1 master checked, 0 misplaced, after placement and after fill |
| signoff [routed] | pass, every cell used as drawn, LVS and KLayout DRC clean |

| cell | instances |
|---|---|
| sentry_schmitt_1 | 3 |
| sentry_celem2_1 | 4 |
| sentry_acelem2_1 | 4 |
| sentry_pdfsr_1 | 4 |
| sg13g2_and2_1 | 20 |
| sg13g2_inv_1 | 8 |
| sg13g2_or2_1 | 4 |
| sg13g2_buf_2 (clock tree) | 3 |
| sg13g2_buf_1 (reset_b fanout) | 2 |
| sg13g2_fill_2 | 756 |
| sg13g2_fill_1 | 20 |

The platform's power grid refused cores of 33.6 and 48 um width (PDN-0185, its TopMetal1 straps need 40 um after a 13.6 um offset), so the core is 57.6 by 60.48 um and sparsely used. ORFS's own `make lvs` is not used, and neither density nor the block's timing is judged by `signoff run`.
