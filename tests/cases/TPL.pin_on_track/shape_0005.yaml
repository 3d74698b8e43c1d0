about: pin B metal 0.005 right of its track with the label on the track, within the tolerance
base: sentry_celem2_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [0.005, 0.0]}
lef:
  from: edited
expect: clean
