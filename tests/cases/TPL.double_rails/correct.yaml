about: double cell with VSS on both outer rails and VDD on the middle one
base: case_double_1
expect: clean
