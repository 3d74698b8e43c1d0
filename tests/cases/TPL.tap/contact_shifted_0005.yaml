about: n-tap contact of the fourth site centred at x = 1.685
base: sentry_celem2_1
edits:
  - move: {layer: Cont, at: [1.68, 3.78], by: [0.005, 0.0]}
expect: TPL.tap
