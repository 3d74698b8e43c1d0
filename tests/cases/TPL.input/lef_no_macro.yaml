about: a LEF with its header and no MACRO
base: sentry_celem2_1
lef:
  from: none
expect: error
