corner = "tt"
a0 = 1.4e4
gbw = 12 MHz
p2 = 18e6
