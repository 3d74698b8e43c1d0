about: a GDS library that holds no cell
base: sentry_celem2_1
gds: empty
expect: error
