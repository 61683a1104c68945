* Test input: a hand-written extracted netlist in the form signoff extract writes (flat,
* a net's pieces named NET__*), for arraysizer.model.postlayout.
.subckt exccii Y X1 X2 Z1P Z1N Z2P Z2N IB VDD VSS
XQ1 c1 Y e1 VSS npn13g2 nx=1
XQ41 c41 b4 X1__e0 VSS npn13g2 nx=2
XQ42 c42 b4 X2 VSS npn13g2 nx=2
Rw0 X1 X1__n0 10
Rw1 X1__n0 X1__e0 5
Rw2 X1 X1__e0 20
Cw0 Y VSS 1f
Cw1 Y e1__a0 2f
Cw2 Z1P VSS 10f
Cw3 Z1P Z1N__t0 5f
Cw4 e1 VSS 3f
Cw5 e1 b4 4f
Cw6 n2__w0 VDD 6f
Cw7 Z1P no1__s0 4f
Cw8 Z1P d41__g0 3f
.ends
