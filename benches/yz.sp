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
* One run for each driven port, 1 kHz to 10 MHz in three points: point 0 is 1 kHz, point 2 is 10 MHz.
ac lin 3 1k 10meg
let yy = -i(vy)
let ry_ohm = 1 / real(yy[0])
let cy_ff = imag(yy[2]) / (2 * pi * 1e7) * 1e15
print ry_ohm
print cy_ff
alter VY ac = 0
* Z1P
alter Vz1p ac = 1
ac lin 3 1k 10meg
let yz1p = -i(vz1p)
let rz_z1p_ohm = 1 / real(yz1p[0])
let cz_z1p_ff = imag(yz1p[2]) / (2 * pi * 1e7) * 1e15
print rz_z1p_ohm
print cz_z1p_ff
alter Vz1p ac = 0
* Z1N
alter Vz1n ac = 1
ac lin 3 1k 10meg
let yz1n = -i(vz1n)
let rz_z1n_ohm = 1 / real(yz1n[0])
let cz_z1n_ff = imag(yz1n[2]) / (2 * pi * 1e7) * 1e15
print rz_z1n_ohm
print cz_z1n_ff
alter Vz1n ac = 0
* Z2P
alter Vz2p ac = 1
ac lin 3 1k 10meg
let yz2p = -i(vz2p)
let rz_z2p_ohm = 1 / real(yz2p[0])
let cz_z2p_ff = imag(yz2p[2]) / (2 * pi * 1e7) * 1e15
print rz_z2p_ohm
print cz_z2p_ff
alter Vz2p ac = 0
* Z2N
alter Vz2n ac = 1
ac lin 3 1k 10meg
let yz2n = -i(vz2n)
let rz_z2n_ohm = 1 / real(yz2n[0])
let cz_z2n_ff = imag(yz2n[2]) / (2 * pi * 1e7) * 1e15
print rz_z2n_ohm
print cz_z2n_ff
alter Vz2n ac = 0
.endc
.end
