about: pSD over the upper PMOS row of a double cell up to 5.805
base: case_double_1
edits:
  - edge: {layer: pSD, at: [1.44, 5.0], side: top, to: 5.805}
expect: TPL.psd
