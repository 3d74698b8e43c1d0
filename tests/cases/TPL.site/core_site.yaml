about: single-height cell on CoreSite
base: sentry_schmitt_1
expect: clean
