about: a shape on Metal3 (30/0), a layer the template does not know
base: sentry_celem2_1
edits:
  - add: {layer: [30, 0], box: [0.5, 2.5, 1.0, 3.0]}
expect: error
