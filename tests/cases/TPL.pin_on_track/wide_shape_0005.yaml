about: pin B metal 0.22 wide from the left edge of its track landing, centred 0.005 right of the track
base: sentry_celem2_1
edits:
  - edge: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], side: right, to: 1.075}
lef:
  from: edited
expect: clean
