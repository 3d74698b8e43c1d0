about: pSD over the p-tap up to 0.185
base: sentry_celem2_1
edits:
  - edge: {layer: pSD, at: [1.68, 0.0], side: top, to: 0.185}
expect: TPL.psd
