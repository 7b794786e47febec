* resistor divider for file key tests
r2 out mid 10k
r3 mid 0 10k
