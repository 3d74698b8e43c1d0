about: double cell with VDD on the bottom rail and VSS in the middle, labels and LEF pins moved
base: case_double_1
edits:
  - rename: {text: VSS, at: [1.44, 0.0], to: VDD}
  - rename: {text: VDD, at: [1.44, 3.78], to: VSS}
lef:
  replace:
    - ["RECT 0 -0.22 2.88 0.22 ;", "RECT 0 3.56 2.88 4 ;"]
    - ["RECT 0 3.56 2.88 4 ;", "RECT 0 -0.22 2.88 0.22 ;"]
expect: TPL.double_rails
