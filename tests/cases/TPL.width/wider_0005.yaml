about: prBoundary and LEF SIZE 3.365 wide, one grid step over seven sites
base: sentry_celem2_1
edits:
  - edge: {layer: prBoundary, at: [1.68, 1.89], side: right, to: 3.365}
lef:
  replace:
    - ["SIZE 3.36 BY 3.78 ;", "SIZE 3.365 BY 3.78 ;"]
expect: TPL.width
