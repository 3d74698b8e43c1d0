about: single cell with VDD at y = 0 and VSS at the top, labels and LEF pins moved
base: sentry_celem2_1
edits:
  - rename: {text: VSS, at: [1.68, 0.0], to: VDD}
  - rename: {text: VDD, at: [1.68, 3.78], to: VSS}
lef:
  replace:
    - ["RECT 0 -0.22 3.36 0.22 ;", "RECT 0 3.56 3.36 4 ;"]
    - ["RECT 0 3.56 3.36 4 ;", "RECT 0 -0.22 3.36 0.22 ;"]
expect: TPL.rail
