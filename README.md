# libsentry

libsentry is an add-on rule kit and a small cell library for the standard-cell rows of the IHP SG13G2 PDK (sg13g2_stdcell, 3.78 um rows, 0.48 um CoreSite). The cells come from the PDFSR latch of "A transient pulse dually filterable and online self-recoverable latch" and from the C-element circuits that it builds on. Each cell is drawn by a klayout.db script on the row template in template/sg13g2_sentry.yaml, so it abuts the kit's own cells and is tied to its wells the way they are.

## Cells

| cell | function | height | status |
|---|---|---|---|
| sentry_schmitt_1 | Schmitt inverter, Y = !A | single | drawn |
| sentry_celem2_1 | 2-input C-element with weak keeper, Q follows A and B when they agree | single | drawn |
| sentry_acelem2_1 | asymmetric C-element with weak keeper, A sets Q, A and B both low clear it | single | drawn |
| sentry_celem3_1 | 3-input C-element with weak keeper, Q follows A, B and C when all three agree | single | drawn |
| sentry_celem2r_1 | 2-input C-element with weak keeper and active-low reset, RESET_B low clears Q | single | drawn |
| sentry_pdfsr_1 | PDFSR latch, transparent while GATE is high, with three mutually fed C-elements without keeper, a clock buffer for each transmission gate and a C-element driving Q | double | drawn |
| sentry_hlrlatch_1 | HLR latch, transparent while GATE is high, with two latches feeding a C-element with weak keeper and a clock buffer for each latch | double | drawn |
| sentry_handshake_1 | two-phase handshake stage, a C-element with weak keeper of REQ_IN and the inverse of ACK_OUT, so REQ_OUT takes REQ_IN when REQ_IN and ACK_OUT differ | single | drawn |
| sentry_mutex_1 | Seitz mutex, cross-coupled NAND gates with a metastability filter and a NOR pair that interlocks the grants, so G1 and G2 are never above VDD/2 together for any load from 1 fF to 0.3 pF on either grant | single | drawn |

The double-height latches are 7.56 um high on the DoubleHeightSite of lef/sentry_sites.lef, with VSS on both outer rails and VDD in the middle. Each sits on an even row of a block whose row 0 is R0, in any orientation that keeps VSS outside.

## Commands

    make          makes the Python environment on first use, then builds every cell (build/gds) and its LEF (build/lef)
    make lib      characterises the cells at tt and ss into build/lib (committed as lib/)
    make verilog  writes the Verilog models with delays from the committed typical Liberty
    make block    places and routes block/ with ORFS on ihp-sg13g2 into build/block, then times it at tt and ss
    make block-sim  runs the block's testbench on the routed netlist of the last make block, at tt and ss
    make datasheet  characterises the library and its nearest kit cells and writes doc/datasheet.md
    make qa       runs the template deck on the library, where it must find nothing, and on sg13g2_stdcell
    make spacing  measures the node spacing of sentry_pdfsr_1 and sentry_hlrlatch_1 into build/spacing (doc/spacing.md)
    make hold     runs the hold-state rule on the extracted library, where it must find nothing, and on sg13g2_stdcell
    make study    strikes and SET pulses on the three latches at tt on a coarse grid, with SFA and APDWP, into build/study
    make study-full  the same on the full grid at tt, ss and -40 C, from which doc/upset_study.md is written
    make test     builds, extracts with signoff, characterises, runs the template deck, the hold-state rule, the spacing report, the block, the coarse study and pytest, and ends with signoff run

`make` and `make test` are the only two commands needed on a fresh clone, and `make test` is the test command that .ci/run calls. The first `make` creates build/venv from $PYTHON_EXE (python3 when unset), which must be a Python 3.11 or later that can import klayout, with its system packages visible, and installs the project with pytest and matplotlib into it from the package index. A failed install removes build/venv, so the next `make` starts again.

## Template deck

decks/sentry_template.lydrc checks a GDS and LEF pair against the row template: heights, width, site, boundary, rails and their nets, NWell, pSD, taps, pins on track crossings, pin access on Metal1 and Metal2, and pin labels. Every SITE defined in the given LEF files is checked too, for its name, class, symmetry and size. The driver runs the deck in batch and prints a table of findings by cell and rule.

    sentry qa --gds LIB.gds --lef LIB.lef [--lef lef/sentry_sites.lef] [--cell NAME ...] [--report DIR]
              [--report-only] [--markdown FILE] [--workers N]

--gds and --lef may be given more than once. Every GDS top cell must have a LEF MACRO of its name, and every MACRO a GDS cell. The driver exits with 1 on any finding and with 2 when the deck cannot run or a cell lacks its other view, which is then named. With --report-only it exits with 0 and reports such a cell under TPL.pair. Findings on a SITE are listed against the cell name SITE NAME. The findings on the kit's own cells are in doc/kit_template_findings.md, and the rule cases in tests/cases/.

The deck also runs on its own, called the way the kit's decks are called.

    klayout -b -r decks/sentry_template.lydrc -rd input=LIB.gds -rd report=OUT.lyrdb -rd lef=LIB.lef[,SITES.lef]

| variable | meaning |
|---|---|
| input | GDS file, required |
| report | report database to write, required |
| lef | LEF files, separated by commas, required |
| template | row template, template/sg13g2_sentry.yaml beside the deck when not given |
| cells | cells to check, separated by commas; every GDS top cell when not given, in which case a top cell without a MACRO or a MACRO without a cell stops the deck |
| sites | `no` leaves the SITE checks out; `sentry qa` sets it on every deck run but one |

A tap strip is compared with the template over its own area. Activ that joins a strip from inside the cell is taken as a device's when it is at least 0.15 um wide (Act.a, taps.activ_width in the template) and stays off both side edges of the cell. Otherwise it counts as the strip's edge moved, and so does Activ joined to a strip outside the cell.

The deck exits with 2 and writes no report when an input is missing, unreadable or incomplete. The report database's top cell is the checked cell when there is one, else the only top cell of the GDS, else the GDS library name, because a cell library has no single top cell.

## Hold-state rule

decks/sentry_holdstate.rb reads the netlist that `signoff extract` writes and reports every state node without a keeper that floats in a hold state (HOLD.float) or after a single upset of a storage node (HOLD.upset). Its definitions are in doc/holdstate_rule.md and the findings on the kit's cells in doc/holdstate_findings.md. The driver runs the deck in batch, one KLayout run and worker folder a netlist, and prints a table of findings by cell and rule.

    sentry hold --netlist CELL.spice [--netlist ...] [--cell NAME ...] [--report DIR]
                [--report-only] [--markdown FILE] [--workers N]

The report folder receives hold.txt, with the findings and a table of the state nodes, keepers and storage nodes of every circuit that has any, and hold.lyrdb, which opens in KLayout's marker browser. The driver exits with 1 on any finding and with 2 when a netlist cannot be read or checked, which includes a circuit without MOS devices, an unknown device model and a call of a subcircuit that the netlist does not define. With --report-only it exits with 0 and reports what the rules cannot judge, a circuit without MOS devices or a state node that stays unknown in every hold state, under HOLD.unchecked. `make hold-library` runs it on build/extracted, `make hold-kit` on the kit's sg13g2_stdcell.spice with --report-only, and the rule cases are in tests/cases/HOLD.*.

## Tools

The flow needs the SG13G2 PDK under $PDK_ROOT, KLayout with its Python module (the Python named by $PYTHON_EXE), Magic, Netgen, ngspice, Yosys, OpenROAD and OpenROAD-flow-scripts under $FLOW_HOME, Icarus Verilog, OpenSTA and `signoff`. `signoff` is the sign-off command of the machine. `make test` ends with `signoff run signoff/libsentry.toml`, and only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending, which CI prints.

## Layout

| path | contents |
|---|---|
| template/ | row template |
| cells/CELL/ | layout script, schematic, Verilog model |
| libsentry/ | drawing library, template loader, LEF and Verilog writers, characteriser, template deck, hold-state rule and spacing deck drivers, upset, SET-filter, critical-charge and power benches, upset study |
| decks/ | KLayout decks |
| lef/ | committed LEF, and the DoubleHeightSite declaration |
| lib/ | committed Liberty at tt and ss |
| benches/ | ngspice benches |
| block/ | bundled-data pipeline behind a mutex arbiter and a two-phase FIFO behind a second one, using every cell, with its ORFS configuration and timing step |
| signoff/ | sign-off configuration, locked limits, pending list |
| tests/ | pytest tests |
| doc/ | design review and run records |

Committed LEF, Liberty and Verilog files are written by `python -m libsentry.views.lef`, `python -m libsentry.characterize` and `python -m libsentry.views.verilog`, and must equal the rebuilt ones. The datasheet in doc/datasheet.md compares each cell with the nearest kit cell, characterised by the same code.
