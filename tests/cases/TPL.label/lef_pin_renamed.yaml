about: LEF pin B renamed C, GDS label B kept
base: sentry_celem2_1
lef:
  replace:
    - ["PIN B\n", "PIN C\n"]
    - ["END B\n", "END C\n"]
expect: TPL.label
