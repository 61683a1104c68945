* ixiz: EXCCII Ix to Iz current gains (alpha) of Z1+, Z1-, Z2+, Z2-; and the Ix span Iz follows
* alpha (the EXCCII thesis, section 3.4.1, eq. 13): current into Z over current into X, 1 kHz,
* small signal; Z outputs held at 1.2 V; Y at 1.2 V; IB = 40 uA from an ideal source.
* Iz+ = +alpha Ix and Iz- = -alpha Ix (currents into the terminals): each printed alpha is
* positive for a working output.
* irange: Ix swept -79 uA to +79 uA (the class-A X stage holds |Ix| < 2 IB = 80 uA) into X1,
* then X2; the post script finds the span where every dIz/dIx stays within 1 % of its value
* at Ix = 0.
* zspan: each Z swept 0 to 2.9 V (below the lowest supply) in 100 mV steps, with Ix of -1 uA and
* then +1 uA into its X (Z the inner sweep, so each sweep keeps its continuation); the post
* script finds the span of Z voltage where dIz/dIx stays within 1 % of its value at 1.2 V.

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
echo "ib_ua = 40"
ac lin 1 1k 1k
let alpha_z1p = -real(i(vz1p))
let alpha_z1n = real(i(vz1n))
print alpha_z1p
print alpha_z1n
alter IX1 ac = 0
alter IX2 ac = 1
ac lin 1 1k 1k
let alpha_z2p = -real(i(vz2p))
let alpha_z2n = real(i(vz2n))
print alpha_z2p
print alpha_z2n
dc IX1 -79u 79u 1u
wrdata ixiz_dc_x1.txt i(vz1p) i(vz1n)
dc IX2 -79u 79u 1u
wrdata ixiz_dc_x2.txt i(vz2p) i(vz2n)
dc VZ1P 0 2.9 0.1 IX1 -1u 1u 2u
wrdata ixiz_zspan_z1p.txt i(vz1p)
dc VZ1N 0 2.9 0.1 IX1 -1u 1u 2u
wrdata ixiz_zspan_z1n.txt i(vz1n)
dc VZ2P 0 2.9 0.1 IX2 -1u 1u 2u
wrdata ixiz_zspan_z2p.txt i(vz2p)
dc VZ2N 0 2.9 0.1 IX2 -1u 1u 2u
wrdata ixiz_zspan_z2n.txt i(vz2n)
.endc
.end
