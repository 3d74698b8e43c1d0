about: VSS rail ends 0.005 short of the right cell edge
base: sentry_celem2_1
edits:
  - edge: {layer: [Metal1, Metal1.pin], at: [1.68, 0.0], side: right, to: 3.355}
lef:
  replace:
    - ["RECT 0 -0.22 3.36 0.22 ;", "RECT 0 -0.22 3.355 0.22 ;"]
expect: TPL.rail
