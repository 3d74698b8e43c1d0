about: prBoundary from (0, 0) to (W, H) in a double cell
base: case_double_1
expect: clean
