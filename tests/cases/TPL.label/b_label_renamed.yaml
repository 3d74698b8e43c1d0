about: label B renamed C in the GDS, LEF pin B kept
base: sentry_celem2_1
edits:
  - rename: {text: B, to: C}
expect: TPL.label
