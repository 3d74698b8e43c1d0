about: label B moved onto the metal of pin A
base: sentry_celem2_1
edits:
  - move: {text: B, by: [-0.48, 0.0]}
expect: TPL.label
