about: the GDS file ends halfway through the cell
base: sentry_celem2_1
gds: truncated
expect: error
