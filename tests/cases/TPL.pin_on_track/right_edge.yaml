about: double cell pin on Metal2 track x = W, the right cell edge
base: case_double_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [1.92, 0.0]}
  - move: {text: A, by: [1.92, 0.0]}
lef:
  from: edited
expect: TPL.pin_on_track
