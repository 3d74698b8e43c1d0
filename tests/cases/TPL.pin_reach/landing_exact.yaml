about: pin metal exactly 0.21 by 0.29 around its track crossing
base: case_double_1
expect: clean
