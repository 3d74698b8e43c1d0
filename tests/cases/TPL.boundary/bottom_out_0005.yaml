about: prBoundary bottom edge at y = -0.005
base: sentry_schmitt_1
edits:
  - edge: {layer: prBoundary, at: [1.68, 1.89], side: bottom, to: -0.005}
expect: TPL.boundary
