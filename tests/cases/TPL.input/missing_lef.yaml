about: the LEF file does not exist
base: sentry_schmitt_1
lef:
  from: missing
expect: error
