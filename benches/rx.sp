* rx: EXCCII X resistance at IB = 10, 20, 40 and 80 uA, X1 and X2
* Rx (the EXCCII thesis, section 2.1: Vx = Vy + Rx Ix): Vx over an AC current into X at
* 1 kHz, Y held at 1.2 V by an ideal source, the other X unloaded, Z outputs held at 1.2 V.
* IB from an ideal source: release 1 benches sweep it.

XDUT Y X1 X2 Z1P Z1N Z2P Z2N IB VDD VSS exccii
VDD VDD 0 {vdd}
VSS VSS 0 0
IIB 0 IB 40u
VY Y 0 1.2
VZ1P Z1P 0 1.2
VZ1N Z1N 0 1.2
VZ2P Z2P 0 1.2
VZ2N Z2N 0 1.2
IX1 0 X1 dc 0 ac 1
IX2 0 X2 dc 0 ac 0

.control
set num_threads=1
* IB = 10 uA
alter IIB dc = 10e-6
alter IX1 ac = 1
alter IX2 ac = 0
ac lin 1 1k 1k
let rx_x1_ib10 = real(v(x1))
print rx_x1_ib10
alter IX1 ac = 0
alter IX2 ac = 1
ac lin 1 1k 1k
let rx_x2_ib10 = real(v(x2))
print rx_x2_ib10
* IB = 20 uA
alter IIB dc = 20e-6
alter IX1 ac = 1
alter IX2 ac = 0
ac lin 1 1k 1k
let rx_x1_ib20 = real(v(x1))
print rx_x1_ib20
alter IX1 ac = 0
alter IX2 ac = 1
ac lin 1 1k 1k
let rx_x2_ib20 = real(v(x2))
print rx_x2_ib20
* IB = 40 uA
alter IIB dc = 40e-6
alter IX1 ac = 1
alter IX2 ac = 0
ac lin 1 1k 1k
let rx_x1_ib40 = real(v(x1))
print rx_x1_ib40
alter IX1 ac = 0
alter IX2 ac = 1
ac lin 1 1k 1k
let rx_x2_ib40 = real(v(x2))
print rx_x2_ib40
* IB = 80 uA
alter IIB dc = 80e-6
alter IX1 ac = 1
alter IX2 ac = 0
ac lin 1 1k 1k
let rx_x1_ib80 = real(v(x1))
print rx_x1_ib80
alter IX1 ac = 0
alter IX2 ac = 1
ac lin 1 1k 1k
let rx_x2_ib80 = real(v(x2))
print rx_x2_ib80
.endc
.end
