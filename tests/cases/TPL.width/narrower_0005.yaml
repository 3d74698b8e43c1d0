about: prBoundary and LEF SIZE 3.355 wide, one grid step under seven sites
base: sentry_celem2_1
edits:
  - edge: {layer: prBoundary, at: [1.68, 1.89], side: right, to: 3.355}
lef:
  replace:
    - ["SIZE 3.36 BY 3.78 ;", "SIZE 3.355 BY 3.78 ;"]
expect: TPL.width
