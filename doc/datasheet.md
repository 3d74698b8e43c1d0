<!-- written by python -m libsentry.datasheet from build/char; do not edit -->
# Datasheet

Every figure below comes from the characterisation run `make lib kit-char` on the tree at commit 1662524, at the tt corner of signoff/libsentry.limits.toml, on the netlists that `signoff extract` writes. Delays and transitions are read at the kit's middle grid point, input slew 0.3294 ns and load 0.0648 pF. The nearest kit cell is characterised by the same code from its own extracted layout, so the columns compare like with like.

## sentry_schmitt_1

| figure | sentry_schmitt_1 | sg13g2_inv_1 |
|---|---|---|
| area (um2) | 12.70 | 5.44 |
| A to Y, rise delay (ps) | 998.6 | 331.3 |
| A to Y, rise transition (ps) | 948.5 | 277.5 |
| A to Y, fall delay (ps) | 808.4 | 300.6 |
| A to Y, fall transition (ps) | 685.7 | 213.2 |
| A capacitance (fF) | 3.79 | 3.10 |
| A rise plus fall internal energy (fJ) | 50.25 | 3.71 |
| leakage, mean of states (pW) | 50.7 | 45.8 |
| leakage, highest state (pW) | 63.0 | 54.0 |

## sentry_celem2_1

The kit has no cell of this function.

| figure | sentry_celem2_1 |
|---|---|
| area (um2) | 12.70 |
| A to Q when B, rise delay (ps) | 344.0 |
| A to Q when B, rise transition (ps) | 281.8 |
| A to Q when !B, fall delay (ps) | 390.1 |
| A to Q when !B, fall transition (ps) | 231.0 |
| B to Q when A, rise delay (ps) | 354.1 |
| B to Q when A, rise transition (ps) | 282.2 |
| B to Q when !A, fall delay (ps) | 415.5 |
| B to Q when !A, fall transition (ps) | 230.8 |
| A capacitance (fF) | 2.48 |
| B capacitance (fF) | 3.08 |
| A rise plus fall internal energy (fJ) | 29.76 |
| B rise plus fall internal energy (fJ) | 31.10 |
| leakage, mean of states (pW) | 156.3 |
| leakage, highest state (pW) | 181.1 |

## sentry_acelem2_1

The kit has no cell of this function.

| figure | sentry_acelem2_1 |
|---|---|
| area (um2) | 12.70 |
| A to Q, rise delay (ps) | 335.8 |
| A to Q, rise transition (ps) | 278.9 |
| A to Q when !B, fall delay (ps) | 398.5 |
| A to Q when !B, fall transition (ps) | 231.2 |
| B to Q when !A, fall delay (ps) | 416.2 |
| B to Q when !A, fall transition (ps) | 231.1 |
| A capacitance (fF) | 2.92 |
| B capacitance (fF) | 1.81 |
| A rise plus fall internal energy (fJ) | 31.66 |
| B rise plus fall internal energy (fJ) | 21.54 |
| leakage, mean of states (pW) | 159.0 |
| leakage, highest state (pW) | 181.1 |

## sentry_pdfsr_1

| figure | sentry_pdfsr_1 | sg13g2_dlhq_1 |
|---|---|---|
| area (um2) | 65.32 | 30.84 |
| D to Q, rise delay (ps) | 819.5 | 444.2 |
| D to Q, rise transition (ps) | 268.5 | 268.5 |
| D to Q, fall delay (ps) | 804.6 | 386.4 |
| D to Q, fall transition (ps) | 201.8 | 201.1 |
| GATE to Q, rise delay (ps) | 878.9 | 435.8 |
| GATE to Q, rise transition (ps) | 268.4 | 268.4 |
| GATE to Q, fall delay (ps) | 895.1 | 414.7 |
| GATE to Q, fall transition (ps) | 201.8 | 201.1 |
| D capacitance (fF) | 15.69 | 2.69 |
| GATE capacitance (fF) | 2.24 | 3.03 |
| D rise plus fall internal energy (fJ) | 64.38 | 39.18 |
| GATE rise plus fall internal energy (fJ) | 84.47 | 45.53 |
| leakage, mean of states (pW) | 382.5 | 317.8 |
| leakage, highest state (pW) | 468.5 | 366.5 |
