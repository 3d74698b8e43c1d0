about: double cell with VDD on the top rail and VSS in the middle, labels and LEF pins moved
base: case_double_1
edits:
  - rename: {text: VSS, at: [1.44, 7.56], to: VDD}
  - rename: {text: VDD, at: [1.44, 3.78], to: VSS}
lef:
  replace:
    - ["RECT 0 7.34 2.88 7.78 ;", "RECT 0 3.56 2.88 4 ;"]
    - ["RECT 0 3.56 2.88 4 ;", "RECT 0 7.34 2.88 7.78 ;"]
expect: TPL.double_rails
