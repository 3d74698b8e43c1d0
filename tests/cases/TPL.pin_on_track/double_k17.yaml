about: double cell pin on Metal1 track 17, next to the top rail
base: case_double_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [0.0, 5.46]}
  - move: {text: A, by: [0.0, 5.46]}
lef:
  from: edited
expect: TPL.pin_on_track
