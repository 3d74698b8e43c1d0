about: pin metal 0.21 by 0.285, one grid step too short for a Via1 landing
base: case_double_1
edits:
  - edge: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], side: top, to: 1.82}
lef:
  from: edited
expect: TPL.pin_reach
