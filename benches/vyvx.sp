* vyvx: EXCCII Vy to Vx gain (beta), X unloaded at AC; and the Vy span Vx follows
* beta (the EXCCII thesis, section 3.4.1): Vx / Vy at 1 kHz, small signal at Y = 1.2 V.
* X1 and X2 carry only their DC sinks; no AC load. Z outputs held at 1.2 V.
* IB = 40 uA from an ideal source: release 1 benches drive IB as the swept variable.
* vrange: Vy swept 0.2 V to 1.9 V with X1 and X2 loaded by 10 kohm to 1.2 V (nominal load); above about
* 2 V, B4 = Y + Vbe nears the 2.97 V supply and the sweep stops converging at cold_low;
* the post script finds the span where dVx/dVy stays within 1 % of its value at 1.2 V.

XDUT Y X1 X2 Z1P Z1N Z2P Z2N IB VDD VSS exccii
VDD VDD 0 {vdd}
VSS VSS 0 0
IIB 0 IB 40u
VY Y 0 1.2 ac 1
VZ1P Z1P 0 1.2
VZ1N Z1N 0 1.2
VZ2P Z2P 0 1.2
VZ2N Z2N 0 1.2
VREF REF 0 1.2
* The X loads are open (1e15 ohm) for beta, then set to 10 kohm for vrange.
RL1 X1 REF 1e15
RL2 X2 REF 1e15

.control
set num_threads=1
echo "ib_ua = 40"
ac lin 1 1k 1k
let beta_x1 = real(v(x1))
let beta_x2 = real(v(x2))
print beta_x1
print beta_x2
alter RL1 = 10k
alter RL2 = 10k
dc VY 0.2 1.9 0.01
wrdata vyvx_dc.txt v(x1) v(x2)
.endc
.end
