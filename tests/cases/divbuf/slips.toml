# Known inputs for the divider-and-buffer measurement tests, one table a planted slip

# Output phases after I in degrees, so the spacings read 92, 91, 92 and 85: QB to I holds the worst (-5).
[qb_to_i]
phases = { i = 0.0, q = 92.0, ib = 183.0, qb = 275.0 }
quad_deg = 5.0
signed_deg = -5.0

# One output above 50 % and one below, in the same window.
[duty]
duty = { i = 52.5, q = 50.0, ib = 47.5, qb = 50.0 }

# Two samples whose worst deviations have opposite signs (-4 and +3); the negative one is the larger.
[sign]
first = { i = 0.0, q = 90.0, ib = 182.0, qb = 268.0 }
second = { i = 0.0, q = 93.0, ib = 181.0, qb = 270.0 }
quad_deg = 4.0

# The worst-quadrature sample has moderate duty, and the other holds both duty extremes.
[extremes]
worst = { quad_deg = 5.0, duty = { i = 49.0, q = 50.5, ib = 51.0, qb = 50.0 } }
other = { quad_deg = 2.0, duty = { i = 50.0, q = 47.2, ib = 50.0, qb = 52.8 } }
duty_min = 47.2
duty_max = 52.8

# Every output runs this much slower than half the injection over the centred window.
[beat]
fraction = 0.002
slowest_caught = 0.001

# Sample lock windows and the code their centred window ran at.
[windows]
passing = { low = 8, high = 21, code = 14 }
at_low_end = { low = 0, high = 14, code = 7 }
at_high_end = { low = 40, high = 63, code = 51 }
centre_off = { low = 8, high = 20, code = 17 }
