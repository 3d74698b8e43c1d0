about: horizontal pin 0.21 tall centred 0.005 above its Metal1 track, within the tolerance
base: case_double_1
edits:
  - delete: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68]}
  - add: {layer: [Metal1, Metal1.pin], box: [0.815, 1.58, 1.105, 1.79]}
lef:
  from: edited
expect: clean
