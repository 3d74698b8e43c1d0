about: double cell pin on Metal1 track 7, the last one of the lower row
base: case_double_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [0.0, 1.26]}
  - move: {text: A, by: [0.0, 1.26]}
lef:
  from: edited
expect: clean
