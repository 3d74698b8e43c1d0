about: pin metal 0.205 by 0.29, one grid step too narrow for a Via1 landing
base: case_double_1
edits:
  - edge: {layer: [Metal1, Metal1.pin], at: [0.96, 1.68], side: right, to: 1.06}
lef:
  from: edited
expect: TPL.pin_reach
