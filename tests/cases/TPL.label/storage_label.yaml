about: plain label X on a storage node without pin shape, next to labelled pins
base: sentry_celem2_1
expect: clean
