about: middle rail of a double cell 0.445 wide, GDS and LEF
base: case_double_1
edits:
  - edge: {layer: [Metal1, Metal1.pin], at: [1.44, 3.78], side: bottom, to: 3.555}
lef:
  replace:
    - ["RECT 0 3.56 2.88 4 ;", "RECT 0 3.555 2.88 4 ;"]
expect: TPL.rail
