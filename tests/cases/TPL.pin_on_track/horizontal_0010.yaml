about: horizontal pin 0.21 tall centred 0.010 above its Metal1 track
base: case_double_1
edits:
  - delete: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68]}
  - add: {layer: [Metal1, Metal1.pin], box: [0.815, 1.585, 1.105, 1.795]}
lef:
  from: edited
expect: TPL.pin_on_track
