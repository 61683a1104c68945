* yz: EXCCII Y and Z terminal impedances
* Ry, Cy (the EXCCII thesis, section 3.4.2): admittance of Y at its 1.2 V bias, an AC voltage
* on Y; Ry = 1 / Re(Y) at 1 kHz, Cy = Im(Y) / (2 pi f) at 10 MHz. X1 and X2 unloaded.
* Rz, Cz: admittance of each Z output held at 1.2 V, an AC voltage on that Z alone; Y held
* at 1.2 V, X1 and X2 unloaded; Rz = 1 / Re(Y) at 1 kHz, Cz = Im(Y) / (2 pi f) at 10 MHz.
* IB = 40 uA from an ideal source.

XDUT Y X1 X2 Z1P Z1N Z2P Z2N IB VDD VSS exccii
VDD VDD 0 {vdd}
VSS VSS 0 0
IIB 0 IB 40u
VY Y 0 1.2 ac 1
VZ1P Z1P 0 1.2 ac 0
VZ1N Z1N 0 1.2 ac 0
VZ2P Z2P 0 1.2 ac 0
VZ2N Z2N 0 1.2 ac 0

.control
set num_threads=1
echo "ib_ua = 40"
* The source current i(V) flows into the terminal's node: the port's admittance is -i(V).
ac lin 1 1k 1k
let ry_ohm = 1 / real(-i(vy))
print ry_ohm
ac lin 1 10meg 10meg
let cy_ff = imag(-i(vy)) / (2 * pi * 1e7) * 1e15
print cy_ff
alter VY ac = 0
* Z1P
alter Vz1p ac = 1
ac lin 1 1k 1k
let rz_z1p_ohm = 1 / real(-i(vz1p))
print rz_z1p_ohm
ac lin 1 10meg 10meg
let cz_z1p_ff = imag(-i(vz1p)) / (2 * pi * 1e7) * 1e15
print cz_z1p_ff
alter Vz1p ac = 0
* Z1N
alter Vz1n ac = 1
ac lin 1 1k 1k
let rz_z1n_ohm = 1 / real(-i(vz1n))
print rz_z1n_ohm
ac lin 1 10meg 10meg
let cz_z1n_ff = imag(-i(vz1n)) / (2 * pi * 1e7) * 1e15
print cz_z1n_ff
alter Vz1n ac = 0
* Z2P
alter Vz2p ac = 1
ac lin 1 1k 1k
let rz_z2p_ohm = 1 / real(-i(vz2p))
print rz_z2p_ohm
ac lin 1 10meg 10meg
let cz_z2p_ff = imag(-i(vz2p)) / (2 * pi * 1e7) * 1e15
print cz_z2p_ff
alter Vz2p ac = 0
* Z2N
alter Vz2n ac = 1
ac lin 1 1k 1k
let rz_z2n_ohm = 1 / real(-i(vz2n))
print rz_z2n_ohm
ac lin 1 10meg 10meg
let cz_z2n_ff = imag(-i(vz2n)) / (2 * pi * 1e7) * 1e15
print cz_z2n_ff
alter Vz2n ac = 0
.endc
.end
