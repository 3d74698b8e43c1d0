about: pSD of a double cell over both tap rows and both PMOS rows
base: case_double_1
expect: clean
