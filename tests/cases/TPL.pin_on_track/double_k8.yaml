about: double cell pin on Metal1 track 8, next to the middle rail
base: case_double_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [0.0, 1.68]}
  - move: {text: A, by: [0.0, 1.68]}
lef:
  from: edited
expect: TPL.pin_on_track
