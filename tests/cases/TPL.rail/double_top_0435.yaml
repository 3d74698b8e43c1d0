about: top rail of a double cell 0.435 wide, GDS and LEF
base: case_double_1
edits:
  - edge: {layer: [Metal1, Metal1.pin], at: [1.44, 7.56], side: bottom, to: 7.345}
lef:
  replace:
    - ["RECT 0 7.34 2.88 7.78 ;", "RECT 0 7.345 2.88 7.78 ;"]
expect: TPL.rail
