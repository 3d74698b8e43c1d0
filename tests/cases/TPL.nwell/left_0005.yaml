about: NWell left edge at -0.235, 0.005 short of its overhang
base: sentry_schmitt_1
edits:
  - edge: {layer: NWell, at: [1.68, 3.0], side: left, to: -0.235}
expect: TPL.nwell
