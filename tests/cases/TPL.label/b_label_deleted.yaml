about: label B deleted from the GDS, LEF pin B kept
base: sentry_celem2_1
edits:
  - delete: {text: B}
expect: TPL.label
