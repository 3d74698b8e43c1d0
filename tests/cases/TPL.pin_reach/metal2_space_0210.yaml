about: obstruction Metal2 0.21 right of the pin's vertical Metal2 landing
base: case_double_1
edits:
  - add: {layer: Metal2, box: [1.27, 1.0, 1.47, 2.4]}
lef:
  from: edited
expect: clean
