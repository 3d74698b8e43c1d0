about: NWell top edge at 4.175
base: sentry_schmitt_1
edits:
  - edge: {layer: NWell, at: [1.68, 3.0], side: top, to: 4.175}
expect: TPL.nwell
