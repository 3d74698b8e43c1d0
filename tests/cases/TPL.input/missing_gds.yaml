about: the GDS file does not exist
base: sentry_celem2_1
gds: missing
expect: error
