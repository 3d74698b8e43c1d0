about: pSD over the p-tap from -0.175
base: sentry_celem2_1
edits:
  - edge: {layer: pSD, at: [1.68, 0.0], side: bottom, to: -0.175}
expect: TPL.psd
