about: single-height library cell, prBoundary and LEF SIZE 3.78 high
base: sentry_celem2_1
expect: clean
