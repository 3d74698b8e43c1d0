about: double-height cell whose LEF names CoreSite
base: case_double_1
lef:
  replace:
    - ["SITE DoubleHeightSite ;", "SITE CoreSite ;"]
expect: TPL.site
