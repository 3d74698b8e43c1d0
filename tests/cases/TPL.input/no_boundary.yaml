about: a cell without prBoundary
base: sentry_schmitt_1
edits:
  - delete: {layer: prBoundary, at: [1.68, 1.89]}
expect: error
