about: a shape on the TEXT layer, which the template names
base: sentry_celem2_1
edits:
  - add: {layer: TEXT, box: [0.5, 2.5, 1.0, 3.0]}
expect: clean
