about: VDD label moved down onto the VSS rail, LEF unchanged
base: sentry_schmitt_1
edits:
  - move: {text: VDD, by: [0.0, -3.78]}
expect: TPL.rail
