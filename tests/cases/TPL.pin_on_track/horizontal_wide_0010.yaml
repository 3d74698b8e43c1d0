about: horizontal pin 0.23 tall from the bottom of its track landing, centred 0.010 above the track
base: case_double_1
edits:
  - delete: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68]}
  - add: {layer: [Metal1, Metal1.pin], box: [0.815, 1.575, 1.105, 1.805]}
lef:
  from: edited
expect: TPL.pin_on_track
