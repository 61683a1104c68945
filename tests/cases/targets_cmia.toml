# Test input: the amplifier's targets as targets/chip1.toml gives them.
[chip]
name = "case"
limits = "signoff/exccii.limits.toml"

[exccii]
rx_target_ohm = 323.3
ib_min_ua = 10
ib_max_ua = 80
rx_points_ua = [10, 20, 40, 80]
vy_bias_v = 1.2

[cmia]
limits = "signoff/cmia.limits.toml"
gain_db = 26.0
gain_band_db = 0.5
bandwidth_mhz = 20.0
supply_ma = 1.3
ib_max_ua = 40.0
vref_v = 1.2
e1_headroom_v = 0.3
iout_full_scale_ua = 20.0
iin_cm_full_scale_ua = 2.0
load_bias_v = 1.2
r1_legs = 8
r1_body_um2 = 2500.0
rc_over_2rx = 3.0
r6_over_rx = 3.0
ptat_dvbe_min_mv = 50.0
