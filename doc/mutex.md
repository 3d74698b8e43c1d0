# Mutual-exclusion element sentry_mutex_1

sentry_mutex_1 is the mutual-exclusion element of Seitz, with an interlocked output stage. Two cross-coupled NAND gates form an SR latch whose outputs N1 and N2 are the inverted grants, and a metastability filter turns them into the filter outputs F1 and F2. A NOR pair then drives the grants, each grant held low while the other is high. A request that arrives alone is granted, and its grant stays high until the request falls, whatever the other request does. Requests that arrive together leave the latch metastable, with N1 and N2 near the same level, and the filter holds both grants low until the latch has resolved. In a hand-over (both requests high, the granted one falls) the new grant rises only once the old one has fallen below the NOR threshold.

| port | direction | function |
|---|---|---|
| R1, R2 | input | requests, active high |
| G1, G2 | output | grants, G1 high only while R1 is high, and never above VDD/2 together with G2 for any load from 1 fF to 0.3 pF on either grant |
| VDD, VSS | supply | |

The node names N1 and N2 are labelled as plain Metal1 text in the layout, so that a bench can probe them in an extracted or faulted netlist. They are no pins and stay out of the LEF.

## Circuit

N1 = !(R1 & N2) and N2 = !(R2 & N1). In each NAND the request gates the nmos device at VSS and the other NAND output gates the one at the output. F1 is driven by an inverter whose input is N1 and whose pmos source is N2, not VDD, and F2 by the mirror image. While the latch is metastable N1 and N2 lie within a threshold of each other, so both filter pmos devices are off and both filter nmos devices hold F1 and F2 low. Once the latch has resolved, the winning side has its NAND output low and the other one high, and only then does its pmos pass the high level of the other NAND output to its filter output.

B1 and B2 are the inverted filter outputs, and G1 = !(B1 | G2), G2 = !(B2 | G1). The two NOR gates form a second latch whose set inputs are the filter outputs, so a grant can rise only while the other grant is low. Both grants of a hand-over are set off by the same edge of the NAND pair (N1 rising and N2 falling one gate later), and each would switch at the rate that its own load allows. The rising grant is held instead by the NOR nmos device that the falling grant drives, so the highest level that both grants reach at once is about the switching threshold of the NOR for its interlock input, whatever the loads. The grant stage adds no load to N1 and N2 beyond the filter, so tau is set by the NAND pair.

| device | gate | source and drain | W (um) | L (um) |
|---|---|---|---|---|
| NAND pmos, four | R1, N2 (N1 side); R2, N1 (N2 side) | VDD and the NAND output | 0.94 | 0.13 |
| NAND nmos stack, two per side | request at VSS, other output above | VSS and the NAND output | 0.70 | 0.13 |
| filter pmos, two | own NAND output | other NAND output and the filter output | 0.60 | 0.13 |
| filter nmos, two | own NAND output | VSS and the filter output | 0.40 | 0.13 |
| inverter, two | F1; F2 | B1; B2 | 1.12 and 0.74 | 0.13 |
| NOR pmos stack, two per side | B1 at VDD, G2 at G1 (G1 side) | VDD and the grant | 1.12 | 0.13 |
| NOR nmos, two per side | B1 and G2 (G1 side) | VSS and the grant | 0.74 | 0.13 |

The NAND devices are close to the kit's sg13g2_nand2_1 (0.74 and 1.12 um), narrowed so that the band between the rows can hold the two crossing pads (see Layout). The filter devices are small because they load the cross-coupled nodes and so lengthen tau. On an earlier schematic with 1.00 um NAND pmos devices and 2 fF on each grant, filters of 0.6/0.4, 0.4/0.3 and 1.0/0.7 um (pmos/nmos) gave tau of 44, 41 and 52 ps at tt and 80, 74 and 95 ps at ss, with a losing-grant excursion of 9 to 13 mV. Every size tried kept the excursion below 20 mV, so the filter was sized for tau and area, not for the glitch.

The NOR gates have the sizes of the kit's sg13g2_nor2_1, so each grant drives as that gate does. The interlock input sits next to the output in the pmos stack. The inverters fill the rows, so no channel is narrowed in the grant stage.

## Layout

The cell is 18 sites wide (8.64 by 3.78 um, 32.66 um2) on the single-height template. The latch takes the left 9 sites, the grant stage the rest.

Each latch row holds two diffusion strips of three gates each. From left to right the gate columns are N2 (F2 filter), R1, N2 (NAND 1), then N1 (NAND 2), R2, N1 (F1 filter), with the same net in both rows of every column. The outer and inner columns of each NAND output are joined by a poly bar above the pmos rows, which clears the R1 and R2 endcaps by 0.18 um. In the band between the rows the inner N2 column reaches its output strap on a poly line under the N1 strap, and the inner N1 column on a second line above it under the N2 strap. These are the two crossings that the cross-coupling needs. The two lines must lie 0.48 um apart, which sets the band at 0.92 um and the row widths at 0.70 and 0.94 um. The pmos network has four nodes of odd degree (N1, N2, F1 and F2), so it needs two diffusion strips.

The grant stage has one nmos strip and two pmos strips, with the gate columns F1, B1, G2, G1, B2 and F2. The pmos row breaks between the G2 and G1 columns, where the two grants have their pmos contacts, and the nmos row has a VSS contact there. F1 reaches its inverter on a poly line under the B1 strap, from a pad beside the F1 filter contact. F2 crosses the latch on Metal2 at y = 2.235 um, clear of the pin vias on Metal1 track 4, and lands on a pad joined to its gate, which B2 surrounds on its way from its nmos contact to its gate and on to its pmos contact. Each grant reaches the gate of the other grant's NOR on a poly line under the other grant's strap, the two lines 0.48 um apart. The stage rows are 0.74 and 1.12 um wide and keep their gates 0.30 um from the tap implants.

| pin | Metal2 track | x (um) |
|---|---|---|
| R1 | 2 | 0.96 |
| R2 | 7 | 3.36 |
| G1 | 12 | 5.76 |
| G2 | 14 | 6.72 |

Every pin is a Metal1 bar on Metal1 track 4 (y = 1.68 um). The Metal2 line of F2 is an obstruction in the LEF, so a pin via can leave the cell on Metal2 downwards only.

## Metastability bench

The [[bench]] mutex_metastability of signoff/libsentry.toml runs `python -m libsentry.mutex` at tt and ss on the netlist of `signoff extract`. Every run is one ngspice thread with a transient step of at most 2 ps. Each grant carries 1 fF, the smallest load of the kit's grid. Both requests rise with the kit's fastest slew (31 ps from rail to rail). The earlier one starts at 1 ns and the run ends 4 ns after the later one.

The extracted layout is not exactly symmetric, so the skew at which neither request wins is not zero (8.0 fs at tt, 13.5 fs at ss, R2 leading). A bisection on the skew first finds this balance point, from a bracket of 100 fs either side of zero, until the bracket is narrower than 0.01 as. The sweep then runs 15 offsets from the balance point, in half decades from 10 ps down to 1 as, once with R1 ahead and once with R2 ahead. The delay of a run is the time from the later request to the first grant, both at VDD/2.

Near the balance point the delay grows as -tau ln(offset). tau is the negative slope of a least-squares line of the delay against ln(offset) over the nine offsets from 10 as to 100 fs. Above about 1 ps the delay leaves the line, and below about 1 as the solver's own noise decides. Each point of the window must lie within 0.1 tau of the line.

| figure | definition |
|---|---|
| mutex_tau_ps | the greater tau of the two orders |
| mutex_tau_r1_ps, mutex_tau_r2_ps | tau with R1 ahead, and with R2 ahead |
| mutex_grant_ps | the greater delay of the two orders at the largest offset (10 ps) |
| mutex_both_granted | runs in which G1 and G2 are both above VDD/2 at one time point, over every run of the search and the sweep |
| mutex_grant_glitch_mv | highest rise of the grant that does not rise first above its level at 1 ns, over every run |
| mutex_balance_fs | the balance skew, positive when R1 must lead |
| mutex_metastable_mv | mean of N1 and N2 halfway between the later request and the grant, in the run nearest the balance point |

The run is void, and no figure is printed, when ngspice fails or its waveform is incomplete, when the netlist lacks a net N1 or N2, when the earlier request does not win at either end of the first bracket, when a run of the sweep grants the later request or ends without one grant at each rail, and when the fit has fewer than five points, a delay that does not grow as the offset shrinks, or a point that strays more than 0.1 tau from the line.

## Metastability results

The figures come from `signoff run signoff/libsentry.toml` at commit c96474f, on the extracted netlist. Both rows of the specification were met at both corners.

| figure | tt | ss | limit |
|---|---|---|---|
| mutex_both_granted | 0 | 0 | at most 0 |
| mutex_grant_glitch_mv | 35.61 | 30.52 | at most 100 |
| mutex_tau_ps | 43.11 | 80.01 | |
| mutex_tau_r1_ps | 43.11 | 80.01 | |
| mutex_tau_r2_ps | 43.10 | 79.99 | |
| mutex_grant_ps | 245.9 | 433.7 | |
| mutex_balance_fs | -8.03 | -13.46 | |
| mutex_metastable_mv | 606.6 | 545.0 | |
| runs | 57 | 57 | |

The losing grant rises by the same 35.5 mV at tt in every run, from 10 ps down to the balance point. In the run nearest the balance point its peak comes 14 ps before the winning grant crosses VDD/2, so the excursion is coupling from the rising grant through the interlock devices of the other NOR, whose gates it drives and whose drains are the losing grant, not leakage through the filter.

## Cross-check

tests/test_mutex.py compares tau with the exponent of the linearised pair on the same extracted netlist at tt. A DC sweep with R1 and R2 at VDD forces N1 and N2 to one level through zero-volt sources and finds the level at which they carry no current, which is the metastable point. An AC run at that point then drives N1 and N2 in antiphase (0.5 V each at 100 MHz) and reads the differential admittance Y11 - Y12 = G + j 2 pi f C. The pair diverges as exp(t / tau) with tau = C / -G.

| quantity | tt | ss |
|---|---|---|
| metastable point, DC | 606.6 mV | 545.0 mV |
| N1 and N2 in the slowest run of the bench | 606.6 mV | 545.0 mV |
| differential C | 8.58 fF | 8.41 fF |
| differential G | -197.8 uS | -104.8 uS |
| tau = C / -G | 43.39 ps | 80.24 ps |
| tau of the bench | 43.11 ps | 80.01 ps |

The test runs at tt only. It finds the balance point by the bench's bisection to 0.1 fs and sweeps five offsets from 1 fs to 100 fs about it, and requires each order's tau within 20 % of C / -G and the metastable level within 30 mV. The C, G and tau columns come from the same functions, called once outside the test on the extracted netlist of commit c96474f.

## Hand-over bench

The [[bench]] mutex_handover of signoff/libsentry.toml runs `python -m libsentry.handover` at tt and ss on the netlists of `signoff extract` for sentry_mutex_1 and sg13g2_nor2b_1. The cell is driven as in block/sentry_block.v. Each request is the output Y of a sg13g2_nor2b_1 claim gate with B_N tied to VDD, so the request rises when the gate's input A falls. A is driven by a ramp with 60 ps edges from rail to rail. Each grant drives the B_N input of one more sg13g2_nor2b_1, whose A is tied to VSS, and a capacitor to VSS. Every run is one ngspice thread with a transient step of at most 2 ps.

In a run the first request's edge on A starts at 0.2 ns and the second request's at 10.2 ns. The first request is released at 11.2 ns, which hands the grant over, and the run ends at 23.2 ns. Each gap leaves a grant that charges 300 fF at ss time to reach 0.9 VDD, which the run requires (see below). The mirror order raises R2 first and releases it. Six pairs of loads, each in both orders, make 12 runs at each corner. The falling grant is that of the released request.

| falling grant | rising grant |
|---|---|
| 1 fF | 1 fF |
| 20 fF | 1 fF |
| 65 fF | 1 fF |
| 300 fF | 1 fF |
| 300 fF | 300 fF |
| 1 fF | 300 fF |

The figures are taken from the start of the release edge on A to the end of the run. min(G1, G2) is formed at every time point of the waveform and is linear between them.

| figure | definition |
|---|---|
| mutex_handover_both_granted | runs in which min(G1, G2) is above VDD/2 at a time point after the release |
| mutex_handover_peak_pct | highest min(G1, G2) after the release over every run, in % of VDD |
| mutex_handover_overlap_ps | longest time of one run in which G1 and G2 are both above VDD/2 |
| mutex_handover_ps | longest time from the released request (the claim gate's output) at VDD/2 to the rising grant at VDD/2 |
| mutex_handover_runs | runs, 12 |

The row mutex_handover_exclusion allows no run with both grants above VDD/2. The bench also prints every run's order, loads, peak, overlap and hand-over time, and writes that table to handover.txt in its run folder.

The run is void, and no figure is printed, when a netlist is missing or holds no sentry_mutex_1 or sg13g2_nor2b_1 with the expected ports, when ngspice fails or its waveform is incomplete, when the first grant is not above 0.9 VDD or the other not below 0.1 VDD as the second request rises or as the first is released, and when at the end the released grant is not below 0.1 VDD or the other not above 0.9 VDD.

The figures below come from `signoff run signoff/libsentry.toml` at commit c96474f, on the extracted netlists. The row was met at both corners. The two orders agree within 21 mV, and the table gives the higher of the two.

| falling, rising load | peak, tt | hand-over, tt | peak, ss | hand-over, ss |
|---|---|---|---|---|
| 1 fF, 1 fF | 33.2 mV | 269.0 ps | 28.4 mV | 431.6 ps |
| 20 fF, 1 fF | 169.5 mV | 298.3 ps | 157.4 mV | 484.4 ps |
| 65 fF, 1 fF | 322.6 mV | 427.5 ps | 285.8 mV | 705.9 ps |
| 300 fF, 1 fF | 462.3 mV | 1029.3 ps | 413.3 mV | 1708.9 ps |
| 300 fF, 300 fF | 125.5 mV | 3028.9 ps | 111.4 mV | 4889.5 ps |
| 1 fF, 300 fF | 3.3 mV | 2007.7 ps | 3.0 mV | 3167.6 ps |

| figure | tt | ss | limit |
|---|---|---|---|
| mutex_handover_both_granted | 0 | 0 | at most 0 |
| mutex_handover_peak_pct | 38.53 | 38.27 | |
| mutex_handover_overlap_ps | 0 | 0 | |
| mutex_handover_ps | 3028.9 | 4889.5 | |

The peak grows with the load of the falling grant against that of the rising one and is highest at 300 fF against 1 fF, where the rising grant follows the falling one down to the NOR threshold.

tests/test_handover.py runs the bench on tests/cases/mutex/no_interlock.spice (see Test cases). In the same deck, meas statements of ngspice take min(G1, G2) as (v(g1) + v(g2) - |v(g1) - v(g2)|) / 2 and measure its peak, the time between its crossings of VDD/2 and the hand-over time. The bench's figures must agree with them within 1 mV and 0.5 ps. The judging of a run and the figures are tested on made-up waveforms: min(G1, G2) at 0.499 and 0.501 of VDD, unequal peaks, overlaps and hand-over times in both orders of the runs, a first grant that has not settled before the release, a hand-over that does not complete, a missing netlist, a netlist without sg13g2_nor2b_1 and tests/cases/mutex/garbled.spice.

## Test cases

| case | change | expected | measured at tt |
|---|---|---|---|
| tests/cases/mutex/no_filter.spice | schematic with each grant a plain inverter of its own NAND output | glitch above 100 mV or both granted | glitch 148 mV at 100 fs and 358 mV at 1 fs, never both |
| tests/cases/mutex/labels_renamed.spice | N1 and N2 renamed | the run fails | fails, no net n1, n2 |
| tests/cases/mutex/garbled.spice | a device line cut short | the run fails | fails in ngspice |
| tests/cases/mutex/no_interlock.spice | schematic without the NOR stage (commit 64dddba), hand-over bench at 65 fF against 1 fF | both grants above VDD/2 | min(G1, G2) peaks at 971.7 mV, both above VDD/2 for 218.8 ps, at commit e087bdd |

The fit, the figures and the judging of one run are tested on made-up data: the slope of a made-up sweep in both orders of its points, a point just inside and just past the 0.1 tau bound, four and five points in the window, unequal tau, grant delay and glitch in both orders, a losing grant at 0.599 and 0.601 of VDD, and a bisection that finds made-up balance points on either side of zero.

## Liberty and logic

The cell is kind "mutex" in libsentry/cells.py. The characteriser reads a statetable with a current-state column for each output, and the Liberty group is `statetable ("R1 R2", "G1 G2")`, with function "G1" and internal_node "G1" on pin G1 and the same for G2. The row for both requests high with no grant is X X. Its arcs are R1 to G1 rising when !R2, R1 to G1 falling (with R2 low, or with R2 high as the hand-over), R1 to G2 rising when R2 (the hand-over), and the mirror images from R2. The measured grant carries the table load and the other grant none.

Requests that rise together are kept out of signoff's logic check by `vectors` in the [[cell]] entry of sentry_mutex_1: fourteen single-request edges that visit each of the five stable states and take each of the ten transitions between them. R1 rising from no grant is taken once more at the end, because the arcs check did not take it from the first vector and left that arc and the energy of G1 unsimulated.

The cell was characterised with the library by `make datasheet WORKERS=4` at commit c96474f, in 61 simulations at each corner (595 CPU-s at tt and 562 at ss). The statetable form is written, as for the C-elements, because in a full read (not -lib) Yosys makes a statetable form's outputs undriven wires and reports a logic loop in a form with function "R1&!G2" and "R2&!G1".

| figure | tt | ss |
|---|---|---|
| R1 to G1 rising when !R2, 18.6 ps slew, 1 fF | 194.6 ps | 310.1 ps |
| R1 to G1 rising when !R2, 329 ps slew, 64.8 fF | 648.2 ps | 996.4 ps |
| R1 to G2 rising when R2 (hand-over), 329 ps slew, 64.8 fF | 735.8 ps | 1121.7 ps |
| R1 to G1 falling, 329 ps slew, 64.8 fF | 389.5 ps | 591.5 ps |
| R1 and R2 capacitance | 2.77 fF | 2.66 fF |
| leakage, no request and either request granted | 361.7 and 432.7 pW | 2239.4 and 2139.3 pW |

## Limits

The metastability bench uses one load, one request slew and no mismatch, and the offsets below about 1 as are beneath the solver's resolution, so the fit stops at 10 as. Thermal noise in silicon makes offsets this small meaningless for a single event, although tau itself is a small-signal property. A request that falls while the latch is metastable is not simulated. The hand-over bench loads the grants with lumped capacitors at two corners and takes no mismatch.

The Liberty tables are taken with the other grant unloaded. In the hand-over the rising grant waits for the falling one, so a load on the falling grant delays it. With a 640.8 ps slew on R1 and 39 fF on G2 at tt, an own run on the extracted netlist of commit c96474f gave 650.5 ps from R1 to G2 with G1 unloaded, against 646.7 ps in the table, and 730.1 ps with 39 fF on G1. The Verilog model takes the table's delay, so in a gate-level simulation a grant that falls into a much larger load than the other can show an overlap that the cell does not have.
