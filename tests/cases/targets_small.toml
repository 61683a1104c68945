# Test input: a conveyor target with a 20..40 uA range and Rx points inside it.
[chip]
name = "case"
limits = "signoff/exccii.limits.toml"

[exccii]
rx_target_ohm = 646.6
ib_min_ua = 10
ib_max_ua = 40
rx_points_ua = [10, 20, 40]
vy_bias_v = 1.2
