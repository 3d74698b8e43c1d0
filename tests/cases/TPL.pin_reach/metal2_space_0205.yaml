about: obstruction Metal2 0.205 right of the pin's vertical Metal2 landing
base: case_double_1
edits:
  - add: {layer: Metal2, box: [1.265, 1.0, 1.465, 2.4]}
lef:
  from: edited
expect: TPL.pin_reach
