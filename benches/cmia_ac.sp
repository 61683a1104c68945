* cmia ac: differential current gain Iout / (Iin1 - Iin2)
* Iin1 = +1/2 and Iin2 = -1/2 at AC into the Y inputs, no DC. The output Z3+ drives a load
* held at 1.2 V, the load bias of targets/chip1.toml. gain_db at 10 kHz; f3db_mhz where the
* gain has fallen 3 dB under it. psr_*_ua_v: the output current per volt on VDD, for the
* datasheet.

* The trim at its reset code, 16: TRIM4 on VDD, TRIM3 to TRIM0 on VSS.
XDUT IN1 IN2 OUT VREF VSS VSS VSS VSS VDD VDD VSS cmia
VDD VDD 0 dc {vdd} ac 0
VSS VSS 0 0
I1 0 IN1 dc 0 ac 0.5
I2 0 IN2 dc 0 ac 0.5 180
VOUT OUT 0 1.2

.control
set num_threads=1
ac dec 40 1k 1g
let gain = db(i(vout))
meas ac gain_db find gain at=10k
let edge = gain_db - 3
meas ac f3db_hz when gain=edge
let f3db_mhz = f3db_hz / 1e6
print f3db_mhz

* SUPPLY REJECTION
* The output current per volt on VDD, inputs at rest.
alter I1 ac = 0
alter I2 ac = 0
alter VDD ac = 1
ac dec 40 1k 1g
let psr = mag(i(vout)) * 1e6
meas ac psr_1k_ua_v find psr at=1k
meas ac psr_1m_ua_v find psr at=1meg
meas ac psr_10m_ua_v find psr at=10meg
.endc
.end
