about: double cell pin on Metal1 track 16, the last one of the upper row
base: case_double_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [0.0, 5.04]}
  - move: {text: A, by: [0.0, 5.04]}
lef:
  from: edited
expect: clean
