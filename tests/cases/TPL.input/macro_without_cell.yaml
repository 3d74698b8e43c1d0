about: a LEF MACRO whose name has no cell in the GDS
base: sentry_celem2_1
lef:
  replace:
    - ["MACRO sentry_celem2_1\n", "MACRO sentry_ghost_1\n"]
    - ["FOREIGN sentry_celem2_1 ", "FOREIGN sentry_ghost_1 "]
    - ["END sentry_celem2_1\n", "END sentry_ghost_1\n"]
expect: error
