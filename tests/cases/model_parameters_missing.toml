corner = "tt"
a0 = 1.4e4
gbw = 12e6
a3 = 0.05
slew_rise = 10e6
slew_fall = 11e6
swing_low = 0.03
swing_high = 0.04
tau_wake = 0.3e-6
