about: pin B moved 0.01 right of its Metal2 track, shape and label together, at its usual width
base: sentry_celem2_1
edits:
  - move: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], by: [0.01, 0.0]}
  - move: {text: B, by: [0.01, 0.0]}
lef:
  from: edited
expect: TPL.pin_on_track
