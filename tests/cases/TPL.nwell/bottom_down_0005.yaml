about: NWell bottom edge at 1.745
base: sentry_celem2_1
edits:
  - edge: {layer: NWell, at: [1.68, 3.0], side: bottom, to: 1.745}
expect: TPL.nwell
