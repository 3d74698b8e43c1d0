about: a template for the made-up kit nokit
base: sentry_celem2_1
template:
  set: {kit: nokit}
expect: error
