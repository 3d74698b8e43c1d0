about: a template without rails.width
base: sentry_celem2_1
template:
  delete: [rails.width]
expect: error
