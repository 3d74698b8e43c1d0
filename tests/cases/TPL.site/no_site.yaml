about: LEF macro without a SITE statement
base: sentry_celem2_1
lef:
  replace:
    - ["  SITE CoreSite ;\n", ""]
expect: TPL.site
