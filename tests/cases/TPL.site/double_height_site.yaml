about: double-height cell on DoubleHeightSite
base: case_double_1
expect: clean
