about: p-tap contact of the fourth site 0.165 wide
base: sentry_celem2_1
edits:
  - edge: {layer: Cont, at: [1.68, 0.0], side: right, to: 1.765}
expect: TPL.tap
