about: pins A and B reachable only on Metal2 track x = 0.96, on Metal1 tracks 3 and 5
base: case_double_1
edits:
  - delete: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68]}
  - add: {layer: [Metal1, Metal1.pin], box: [0.815, 1.155, 1.105, 1.365]}
  - move: {text: A, by: [0.0, -0.42]}
  - add: {layer: [Metal1, Metal1.pin], box: [0.815, 1.995, 1.105, 2.205]}
  - add: {text: B, at: [0.96, 2.1]}
lef:
  from: edited
  directions: {B: INPUT}
expect: clean
