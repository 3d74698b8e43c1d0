about: storage node X drawn with a pin shape under its label, no LEF pin X
base: sentry_celem2_1
edits:
  - add: {layer: Metal1.pin, box: [1.245, 1.1, 1.405, 1.4]}
expect: TPL.label
