about: pSD over the PMOS up to 3.595
base: sentry_celem2_1
edits:
  - edge: {layer: pSD, at: [1.68, 2.5], side: top, to: 3.595}
expect: TPL.psd
