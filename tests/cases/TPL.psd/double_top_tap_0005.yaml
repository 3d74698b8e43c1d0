about: pSD over the top p-tap of a double cell from 7.375
base: case_double_1
edits:
  - edge: {layer: pSD, at: [1.44, 7.56], side: bottom, to: 7.375}
expect: TPL.psd
