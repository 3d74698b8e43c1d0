about: p-tap without its contact in the fourth site
base: sentry_celem2_1
edits:
  - delete: {layer: Cont, at: [1.68, 0.0]}
expect: TPL.tap
