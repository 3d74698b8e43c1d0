about: double cell with prBoundary and LEF SIZE 7.565 high
base: case_double_1
edits:
  - edge: {layer: prBoundary, at: [1.44, 3.78], side: top, to: 7.565}
lef:
  replace:
    - ["SIZE 2.88 BY 7.56 ;", "SIZE 2.88 BY 7.565 ;"]
expect: TPL.height
