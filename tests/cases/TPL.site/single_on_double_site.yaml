about: single-height cell whose LEF names DoubleHeightSite
base: sentry_celem2_1
lef:
  replace:
    - ["SITE CoreSite ;", "SITE DoubleHeightSite ;"]
expect: TPL.site
