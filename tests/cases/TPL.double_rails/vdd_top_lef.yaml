about: double cell whose LEF puts the top rail in VDD and the middle rail in VSS, GDS right
base: case_double_1
lef:
  replace:
    - ["RECT 0 7.34 2.88 7.78 ;", "RECT 0 3.56 2.88 4 ;"]
    - ["RECT 0 3.56 2.88 4 ;", "RECT 0 7.34 2.88 7.78 ;"]
expect: TPL.double_rails
