about: double-height cell, prBoundary and LEF SIZE 7.56 high
base: case_double_1
expect: clean
