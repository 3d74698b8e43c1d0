about: NWell of a double cell up to 5.815
base: case_double_1
edits:
  - edge: {layer: NWell, at: [1.44, 3.78], side: top, to: 5.815}
expect: TPL.nwell
