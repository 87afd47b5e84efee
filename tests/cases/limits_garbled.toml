# Test limits of our own: a bound that is not a number
[limits]
arc_error_pct = five
arc_error_ps = 2
