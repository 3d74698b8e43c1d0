about: a template without boundary.layer
base: sentry_celem2_1
template:
  delete: [boundary.layer]
expect: error
