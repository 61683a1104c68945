# A small copy of the exccii specification's form, for tests/test_datasheet.py: two corners,
# two binding rows and two stretch rows.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_hot"
process = "ss"
res = "wcs"
cap = "wcs"
hbt = "wcs"
vdd = 2.97
temp = 125

[[spec]]
name = "beta_err"
figure = "vyvx.beta_err_pct"
max = 0.5
unit = "%"
about = "Vy to Vx1 and Vx2 voltage gain; worst of X1, X2"

[[spec]]
name = "alpha_err"
figure = "ixiz.alpha_err_pct"
max = 1.0
unit = "%"
about = "Ix to Iz current gain for every Z+ and Z- output; worst output"

[[spec]]
name = "rx_err"
figure = "rx.rx_err_pct"
max = 10
unit = "%"
about = "X resistance at IB = 10, 20, 40 and 80 uA; worst point"

[[spec]]
name = "vrange"
figure = "vyvx.vrange_v"
min = 1.5
unit = "V"
stretch = true
about = "span of Vy over which Vx follows within 1 % of gain"
