about: pSD over the PMOS from x = -0.065
base: sentry_schmitt_1
edits:
  - edge: {layer: pSD, at: [1.68, 2.5], side: left, to: -0.065}
expect: TPL.psd
