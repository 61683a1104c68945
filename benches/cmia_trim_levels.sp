* cmia trim_levels: the TRIM inputs' switching threshold and current (design review DR30)
* TRIM0 (held low by its pull-down) and TRIM4 (held high by its pull-up) each swept from 0
* to 2.97 V, the lowest supply, with the other pins at the reset code. For each: the input
* where its first inverter crosses half the supply, the pin's own current and the supply
* current it adds at mid-supply, and the first inverter's output with the pin at 1.2 V and
* at 1.8 V (under half the supply: the pin reads high).

XDUT IN1 IN2 OUT VREF T0 VSS VSS VSS T4 VDD VSS cmia
VDD VDD 0 {vdd}
VSS VSS 0 0
I1 0 IN1 dc 0
I2 0 IN2 dc 0
VOUT OUT 0 1.2
VT0 T0 0 0
VT4 T4 0 {vdd}

.control
set num_threads=1
dc VT0 0 2.97 5m
let cross = v(xdut.bitlow0) - v(vdd) / 2
let mid = v(t0) - v(vdd) / 2
let at_1v2 = v(t0) - 1.2
let at_1v8 = v(t0) - 1.8
let pin_ua = abs(i(vt0)) * 1e6
let extra_ua = (-i(vdd) + i(vdd)[0]) * 1e6
meas dc trim0_threshold_v find v(t0) when cross=0
meas dc trim0_mid_ua find pin_ua when mid=0
meas dc trim0_supply_mid_ua find extra_ua when mid=0
meas dc trim0_1v2_v find v(xdut.bitlow0) when at_1v2=0
meas dc trim0_1v8_v find v(xdut.bitlow0) when at_1v8=0
dc VT4 0 2.97 5m
let cross = v(xdut.bitlow4) - v(vdd) / 2
let mid = v(t4) - v(vdd) / 2
let at_1v2 = v(t4) - 1.2
let at_1v8 = v(t4) - 1.8
let pin_ua = abs(i(vt4)) * 1e6
let extra_ua = (-i(vdd) + i(vdd)[0]) * 1e6
meas dc trim4_threshold_v find v(t4) when cross=0
meas dc trim4_mid_ua find pin_ua when mid=0
meas dc trim4_supply_mid_ua find extra_ua when mid=0
meas dc trim4_1v2_v find v(xdut.bitlow4) when at_1v2=0
meas dc trim4_1v8_v find v(xdut.bitlow4) when at_1v8=0
.endc
.end
