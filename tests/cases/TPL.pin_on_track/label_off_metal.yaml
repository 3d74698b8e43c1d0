about: label B moved to the next track crossing, where there is no metal
base: sentry_celem2_1
edits:
  - move: {text: B, by: [0.48, 0.0]}
expect: TPL.pin_on_track
