about: double cell without the VSS label on its top rail
base: case_double_1
edits:
  - delete: {text: VSS, at: [1.44, 7.56]}
expect: TPL.double_rails
