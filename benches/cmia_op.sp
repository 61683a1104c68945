* cmia op: supply current with the inputs at zero, and the E1 sinks' headroom at full scale
* idd_ma from VDD with no input current. The lowest E1 of the three conveyors at three
* points: no input (e1_zero_v), and 2 uA common mode pulled out of both inputs with 1 uA
* differential either way (e1_plus_v, e1_minus_v), the full scale of targets/chip1.toml
* (20 uA out at 26 dB). The post script prints the least as e1_headroom_v. The output load
* is held at 1.2 V. offset_ua is the output current with no input (design review DR29).

* The trim at its reset code, 16: TRIM4 on VDD, TRIM3 to TRIM0 on VSS.
XDUT IN1 IN2 OUT VREF VSS VSS VSS VSS VDD VDD VSS cmia
VDD VDD 0 {vdd}
VSS VSS 0 0
I1 0 IN1 dc 0
I2 0 IN2 dc 0
VOUT OUT 0 1.2

.control
set num_threads=1
op
let idd_ma = -i(vdd) * 1e3
print idd_ma
let e1_zero_v = min(v(xdut.xc1.e1), min(v(xdut.xc2.e1), v(xdut.xc3.e1)))
print e1_zero_v
let offset_ua = i(vout) * 1e6
print offset_ua
alter I1 dc = -2.5u
alter I2 dc = -1.5u
op
let e1_plus_v = min(v(xdut.xc1.e1), min(v(xdut.xc2.e1), v(xdut.xc3.e1)))
print e1_plus_v
let iout_plus_ua = i(vout) * 1e6
print iout_plus_ua
alter I1 dc = -1.5u
alter I2 dc = -2.5u
op
let e1_minus_v = min(v(xdut.xc1.e1), min(v(xdut.xc2.e1), v(xdut.xc3.e1)))
print e1_minus_v
let iout_minus_ua = i(vout) * 1e6
print iout_minus_ua
.endc
.end
