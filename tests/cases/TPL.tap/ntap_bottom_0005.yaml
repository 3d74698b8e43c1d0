about: n-tap Activ from 3.625
base: sentry_celem2_1
edits:
  - edge: {layer: Activ, at: [1.68, 3.78], side: bottom, to: 3.625}
expect: TPL.tap
