about: template rewritten through a YAML dump with every key kept
base: sentry_celem2_1
template: {}
expect: clean
