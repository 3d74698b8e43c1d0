about: top p-tap Activ of a double cell from 7.415
base: case_double_1
edits:
  - edge: {layer: Activ, at: [1.44, 7.56], side: bottom, to: 7.415}
expect: TPL.tap
