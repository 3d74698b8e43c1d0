about: LEF pin B with a rectangle on Metal3, a layer the template does not know
base: sentry_celem2_1
lef:
  replace:
    - ["RECT 0.855 1.46 1.065 1.9 ;\n", "RECT 0.855 1.46 1.065 1.9 ;\n      LAYER Metal3 ;\n        RECT 0.855 1.46 1.065 1.9 ;\n"]
expect: error
