about: taps full width with a contact in every site
base: sentry_schmitt_1
expect: clean
