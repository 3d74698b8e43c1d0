about: double cell with the top and middle rail labels swapped, LEF right
base: case_double_1
edits:
  - rename: {text: VSS, at: [1.44, 7.56], to: VDD}
  - rename: {text: VDD, at: [1.44, 3.78], to: VSS}
expect: TPL.double_rails
