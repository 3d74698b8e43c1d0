about: double cell pin on Metal1 track 10, just above the middle rail
base: case_double_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [0.0, 2.52]}
  - move: {text: A, by: [0.0, 2.52]}
lef:
  from: edited
expect: TPL.pin_on_track
