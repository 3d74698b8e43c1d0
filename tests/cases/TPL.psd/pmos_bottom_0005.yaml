about: pSD over the PMOS from 1.755
base: sentry_schmitt_1
edits:
  - edge: {layer: pSD, at: [1.68, 2.5], side: bottom, to: 1.755}
expect: TPL.psd
