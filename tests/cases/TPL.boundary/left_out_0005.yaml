about: prBoundary left edge at x = -0.005
base: sentry_celem2_1
edits:
  - edge: {layer: prBoundary, at: [1.68, 1.89], side: left, to: -0.005}
expect: TPL.boundary
