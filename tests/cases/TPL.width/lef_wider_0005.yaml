about: LEF SIZE 3.365 wide over a seven-site prBoundary
base: sentry_schmitt_1
lef:
  replace:
    - ["SIZE 3.36 BY 3.78 ;", "SIZE 3.365 BY 3.78 ;"]
expect: TPL.width
