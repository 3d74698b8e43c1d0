about: p-tap Activ up to 0.155
base: sentry_celem2_1
edits:
  - edge: {layer: Activ, at: [1.68, 0.0], side: top, to: 0.155}
expect: TPL.tap
