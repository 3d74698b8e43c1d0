<!-- written by python -m libsentry.datasheet from build/char; do not edit -->
# Datasheet

Every figure below comes from the characterisation run `make lib kit-char` on the tree at commit c96474f, at the tt corner of signoff/libsentry.limits.toml, on the netlists that `signoff extract` writes. Delays and transitions are read at the kit's middle grid point, input slew 0.3294 ns and load 0.0648 pF. The nearest kit cell is characterised by the same code from its own extracted layout, so the columns compare like with like.

## sentry_schmitt_1

| figure | sentry_schmitt_1 | sg13g2_inv_1 |
|---|---|---|
| area (um2) | 10.89 | 5.44 |
| A to Y, rise delay (ps) | 475.9 | 331.3 |
| A to Y, rise transition (ps) | 379.1 | 277.5 |
| A to Y, fall delay (ps) | 438.2 | 300.6 |
| A to Y, fall transition (ps) | 289.7 | 213.2 |
| A capacitance (fF) | 9.46 | 3.10 |
| A rise plus fall internal energy (fJ) | 37.62 | 3.71 |
| leakage, mean of states (pW) | 82.4 | 45.8 |
| leakage, highest state (pW) | 107.5 | 54.0 |

## sentry_celem2_1

The kit has no cell of this function.

| figure | sentry_celem2_1 |
|---|---|
| area (um2) | 10.89 |
| A to Q when B, rise delay (ps) | 340.7 |
| A to Q when B, rise transition (ps) | 281.1 |
| A to Q when !B, fall delay (ps) | 386.3 |
| A to Q when !B, fall transition (ps) | 230.1 |
| B to Q when A, rise delay (ps) | 351.1 |
| B to Q when A, rise transition (ps) | 281.5 |
| B to Q when !A, fall delay (ps) | 412.3 |
| B to Q when !A, fall transition (ps) | 229.9 |
| A capacitance (fF) | 2.53 |
| B capacitance (fF) | 3.13 |
| A rise plus fall internal energy (fJ) | 29.15 |
| B rise plus fall internal energy (fJ) | 30.46 |
| leakage, mean of states (pW) | 156.3 |
| leakage, highest state (pW) | 181.1 |

## sentry_acelem2_1

The kit has no cell of this function.

| figure | sentry_acelem2_1 |
|---|---|
| area (um2) | 10.89 |
| A to Q, rise delay (ps) | 332.1 |
| A to Q, rise transition (ps) | 278.2 |
| A to Q when !B, fall delay (ps) | 393.4 |
| A to Q when !B, fall transition (ps) | 230.3 |
| B to Q when !A, fall delay (ps) | 411.7 |
| B to Q when !A, fall transition (ps) | 230.1 |
| A capacitance (fF) | 2.95 |
| B capacitance (fF) | 1.83 |
| A rise plus fall internal energy (fJ) | 30.79 |
| B rise plus fall internal energy (fJ) | 21.07 |
| leakage, mean of states (pW) | 159.0 |
| leakage, highest state (pW) | 181.1 |

## sentry_celem3_1

The kit has no cell of this function.

| figure | sentry_celem3_1 |
|---|---|
| area (um2) | 12.70 |
| A to Q when B&C, rise delay (ps) | 363.7 |
| A to Q when B&C, rise transition (ps) | 284.4 |
| A to Q when !B&!C, fall delay (ps) | 466.1 |
| A to Q when !B&!C, fall transition (ps) | 250.3 |
| B to Q when A&C, rise delay (ps) | 377.4 |
| B to Q when A&C, rise transition (ps) | 285.5 |
| B to Q when !A&!C, fall delay (ps) | 496.3 |
| B to Q when !A&!C, fall transition (ps) | 251.1 |
| C to Q when A&B, rise delay (ps) | 378.7 |
| C to Q when A&B, rise transition (ps) | 284.8 |
| C to Q when !A&!B, fall delay (ps) | 505.1 |
| C to Q when !A&!B, fall transition (ps) | 250.2 |
| A capacitance (fF) | 2.51 |
| B capacitance (fF) | 2.70 |
| C capacitance (fF) | 3.10 |
| A rise plus fall internal energy (fJ) | 31.96 |
| B rise plus fall internal energy (fJ) | 33.10 |
| C rise plus fall internal energy (fJ) | 32.74 |
| leakage, mean of states (pW) | 154.9 |
| leakage, highest state (pW) | 199.4 |

## sentry_celem2r_1

The kit has no cell of this function.

| figure | sentry_celem2r_1 |
|---|---|
| area (um2) | 12.70 |
| A to Q when B&RESET_B, rise delay (ps) | 386.1 |
| A to Q when B&RESET_B, rise transition (ps) | 284.6 |
| A to Q when !B&RESET_B, fall delay (ps) | 401.3 |
| A to Q when !B&RESET_B, fall transition (ps) | 231.1 |
| B to Q when A&RESET_B, rise delay (ps) | 395.6 |
| B to Q when A&RESET_B, rise transition (ps) | 284.8 |
| B to Q when !A&RESET_B, fall delay (ps) | 427.5 |
| B to Q when !A&RESET_B, fall transition (ps) | 231.0 |
| RESET_B to Q when A&B, rise delay (ps) | 385.1 |
| RESET_B to Q when A&B, rise transition (ps) | 284.6 |
| RESET_B to Q when (!A&B)|(A&!B)|(A&B), fall delay (ps) | 355.1 |
| RESET_B to Q when (!A&B)|(A&!B)|(A&B), fall transition (ps) | 216.3 |
| A capacitance (fF) | 2.63 |
| B capacitance (fF) | 3.17 |
| RESET_B capacitance (fF) | 2.99 |
| A rise plus fall internal energy (fJ) | 31.16 |
| B rise plus fall internal energy (fJ) | 32.46 |
| RESET_B rise plus fall internal energy (fJ) | 32.05 |
| leakage, mean of states (pW) | 175.9 |
| leakage, highest state (pW) | 235.1 |

## sentry_handshake_1

The kit has no cell of this function.

| figure | sentry_handshake_1 |
|---|---|
| area (um2) | 12.70 |
| REQ_IN to REQ_OUT when !ACK_OUT, rise delay (ps) | 351.1 |
| REQ_IN to REQ_OUT when !ACK_OUT, rise transition (ps) | 281.5 |
| REQ_IN to REQ_OUT when ACK_OUT, fall delay (ps) | 412.3 |
| REQ_IN to REQ_OUT when ACK_OUT, fall transition (ps) | 229.9 |
| ACK_OUT to REQ_OUT when !REQ_IN, fall delay (ps) | 374.4 |
| ACK_OUT to REQ_OUT when !REQ_IN, fall transition (ps) | 229.8 |
| ACK_OUT to REQ_OUT when REQ_IN, rise delay (ps) | 352.4 |
| ACK_OUT to REQ_OUT when REQ_IN, rise transition (ps) | 280.7 |
| REQ_IN capacitance (fF) | 3.12 |
| ACK_OUT capacitance (fF) | 3.26 |
| REQ_IN rise plus fall internal energy (fJ) | 30.28 |
| ACK_OUT rise plus fall internal energy (fJ) | 34.68 |
| leakage, mean of states (pW) | 214.0 |
| leakage, highest state (pW) | 235.1 |

## sentry_pdfsr_1

| figure | sentry_pdfsr_1 | sg13g2_dlhq_1 |
|---|---|---|
| area (um2) | 65.32 | 30.84 |
| D to Q, rise delay (ps) | 977.5 | 444.2 |
| D to Q, rise transition (ps) | 278.2 | 268.5 |
| D to Q, fall delay (ps) | 964.5 | 386.4 |
| D to Q, fall transition (ps) | 200.3 | 201.1 |
| GATE to Q, rise delay (ps) | 983.0 | 435.8 |
| GATE to Q, rise transition (ps) | 278.2 | 268.4 |
| GATE to Q, fall delay (ps) | 952.9 | 414.7 |
| GATE to Q, fall transition (ps) | 200.3 | 201.1 |
| D capacitance (fF) | 1.94 | 2.69 |
| GATE capacitance (fF) | 4.65 | 3.03 |
| D rise plus fall internal energy (fJ) | 98.75 | 39.18 |
| GATE rise plus fall internal energy (fJ) | 114.42 | 45.53 |
| leakage, mean of states (pW) | 510.1 | 317.8 |
| leakage, highest state (pW) | 607.2 | 366.5 |

## sentry_hlrlatch_1

| figure | sentry_hlrlatch_1 | sg13g2_dlhq_1 | sentry_pdfsr_1 |
|---|---|---|---|
| area (um2) | 47.17 | 30.84 | 65.32 |
| D to Q, rise delay (ps) | 564.8 | 444.2 | 977.5 |
| D to Q, rise transition (ps) | 281.0 | 268.5 | 278.2 |
| D to Q, fall delay (ps) | 608.5 | 386.4 | 964.5 |
| D to Q, fall transition (ps) | 232.1 | 201.1 | 200.3 |
| GATE to Q, rise delay (ps) | 574.6 | 435.8 | 983.0 |
| GATE to Q, rise transition (ps) | 281.0 | 268.4 | 278.2 |
| GATE to Q, fall delay (ps) | 592.7 | 414.7 | 952.9 |
| GATE to Q, fall transition (ps) | 232.1 | 201.1 | 200.3 |
| D capacitance (fF) | 1.84 | 2.69 | 1.94 |
| GATE capacitance (fF) | 4.74 | 3.03 | 4.65 |
| D rise plus fall internal energy (fJ) | 68.17 | 39.18 | 98.75 |
| GATE rise plus fall internal energy (fJ) | 81.98 | 45.53 | 114.42 |
| leakage, mean of states (pW) | 479.7 | 317.8 | 510.1 |
| leakage, highest state (pW) | 561.2 | 366.5 | 607.2 |

## sentry_mutex_1

The kit has no cell of this function.

| figure | sentry_mutex_1 |
|---|---|
| area (um2) | 32.66 |
| R1 to G1 when !R2, rise delay (ps) | 648.2 |
| R1 to G1 when !R2, rise transition (ps) | 557.3 |
| R1 to G1, fall delay (ps) | 389.5 |
| R1 to G1, fall transition (ps) | 214.4 |
| R1 to G2 when R2, rise delay (ps) | 735.8 |
| R1 to G2 when R2, rise transition (ps) | 557.4 |
| R2 to G2 when !R1, rise delay (ps) | 657.5 |
| R2 to G2 when !R1, rise transition (ps) | 557.3 |
| R2 to G1 when R1, rise delay (ps) | 729.2 |
| R2 to G1 when R1, rise transition (ps) | 557.4 |
| R2 to G2, fall delay (ps) | 397.4 |
| R2 to G2, fall transition (ps) | 214.6 |
| R1 capacitance (fF) | 2.77 |
| R2 capacitance (fF) | 2.76 |
| R1 to G1 rise plus fall internal energy (fJ) | 59.77 |
| R1 to G2 rise plus fall internal energy (fJ) | 40.69 |
| R2 to G2 rise plus fall internal energy (fJ) | 60.19 |
| R2 to G1 rise plus fall internal energy (fJ) | 40.59 |
| leakage, mean of states (pW) | 417.9 |
| leakage, highest state (pW) | 432.7 |
