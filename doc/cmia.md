# cmia: current-mode instrumentation amplifier

cmia is the improved-CMRR instrumentation amplifier of the EXCCII thesis, section 4.1, built
from three one-X conveyors of release 1 with its own PTAT bias and buffered reference, on one
3.3 V supply. An input trim, set once as a production test sets it, brings the CMRR past
55 dB. It is sized by the tool (arraysizer.sizing.cmia) and signed off at schematic level.
The layout comes later (signoff/pending).

## Ports

| port | direction | function |
|---|---|---|
| IN1, IN2 | in | input currents into Y of conveyors 1 and 2, on R1 and R3 (19.4 kohm); the bandwidth in "Results" is for ideal current sources, and 1 pF on each pin brings it under 10 MHz at every corner |
| OUT | out | output current, Z+ of conveyor 3, into a load held near 1.2 V |
| VREF | inout | the buffered reference behind 10 kohm, for a monitor or more decoupling; 0 to 1 nF |
| TRIM4 .. TRIM0 | in | trim code, 0 to 31; an open pin reads the reset code 16, and a driver against its holder sources or sinks 1.3 to 13.7 uA at mid-supply (section "TRIM inputs") |
| VDD, VSS | inout | 3.3 V supply (2.97 to 3.63 V) and ground |

## Design

The signal path follows architecture section 3.2. IN1 and IN2 sit on R1 and R3 to VBUF, the
buffered reference inside the cell. RC joins X of conveyors 1 and 2, so one current
Ix = (Vy2 - Vy1) / (RC + 2 Rx) crosses it. Z- of
conveyor 1 (exccii_zminus) and Z+ of conveyor 2 (exccii_zplus) both give Ix to Y3, which sits
on R5 to VBUF. X3 returns through R6 to VBUF, and OUT is Z+ of conveyor 3 (exccii_zplus).
The ideal gain is Ad = 2 R1 / (RC + 2 Rx) x R5 / (R6 + Rx).

The conveyors are the release 1 variants, sized for IB = 10 to 80 uA, whose Z outputs cancel
their rest current with replicas of the X bias (doc/exccii_notes.md). Every resistor is rppd
in series legs, with its body on VSS.

| resistor | legs | leg w x l (um) | R at tt (ohm) | body (um2) |
|---|---|---|---|---|
| R1 | 8 | 5.78 x 53.89 | 19,450 | 2,492 |
| R3 | 8 | 5.78 x 53.77 | 19,407 | 2,486 |
| RT, trim element | 1 | 5.00 x 1.44 | 89 | 7 |
| RD, trim divider | 31 | 2.00 x 3.60 | 15,506 | 223 |
| RY, Y1's copy of the tap | 1 | 2.00 x 29.70 | 3,873 | 59 |
| RC | 2 | 2.00 x 20.66 | 5,410 | 83 |
| R5 | 2 | 2.00 x 35.18 | 9,162 | 141 |
| R6 | 1 | 2.00 x 11.66 | 1,542 | 23 |
| RP | 1 | 2.00 x 27.95 | 3,647 | 56 |
| RR | 6 | 2.00 x 39.06 | 30,495 | 469 |
| RS, VREF pin | 2 | 2.00 x 38.42 | 10,000 | 154 |

R values are the tool's nominal ones (sheet and heads at res_typ, 27 C, and the width offsets
of the kit's subcircuit and model, read from the kit).

### Bias

- IB is PTAT. Q_A (one npn13G2) and eight units of Q_B share a base. A pmos mirror (10/2 um
  units) forces equal currents, so RP carries VT ln 8 and IB = VT ln 8 / RP, 15.3 uA at tt.
  Rx = VT / (2 IB) is then RP / (2 ln 8), which tracks the other rppd resistors, and the gain
  is a ratio of resistors.
- Q_B's collector reaches the mirror diode through an hv nmos cascode MCB. Its gate CG sits
  one Vbe and one Vgs above VSS (QG and the diode MNG, fed by one pmos unit), so it is
  referenced to the emitter side as in the conveyors. Q_B's VCE is 0.61 to 0.82 V over the
  corners. Q_A and QG are diode-connected, as the conveyors' stack diodes are.
- Start-up: while CG is low, an always-on long pmos (0.5/20 um) holds SU high and MST draws
  current from the mirror diode. Once the loop runs, CG turns MSD on and SU falls to VSS.
- Three more pmos units give IB to the conveyors' IB ports, and one to the base-current
  replica (section "Offset").

### VREF

VREF is Vbe of Q_A plus IB RR, taken at the top of RR, and a two-stage amplifier buffers it
at unity gain onto VBUF, to which R1, R3, R5 and R6 return. VBUF is decoupled by a 36 x 36 um
cap_cmim (about 2 pF) and compensated by a 26 x 26 um one (about 1 pF) to the first stage.
The VREF pin sits behind RS, 10 kohm of rppd, outside the loop.

- We set VREF to 1.2 V at tt, not 1.15 V. E1 of each conveyor sits at VREF - Vbe of Q1,
  which is about IB RR, the PTAT part of VREF, and that part falls to 0.78 of its 27 C value
  at -40 C. With 1.2 V, E1 keeps 0.30 V at -40 C with the full-scale input applied. VREF
  rises to 1.26 V at 125 C.
- The output is class AB (design review DR27). A floating pair (an nmos and a pmos, 4/1 and
  8/1 um) carries one IB from the gate of the source MPO to the gate of the sink MNO, the
  first stage's output. Their gates sit two diodes from each rail, each stack a replica of
  an output device at half its size and of the pair's device at twice its size, fed with IB.
  So MNO and MPO each carry 2 IB at rest, and either side can carry far more.
- The tool sizes MPO. It sums what R1, R3, R5 and R6 can carry with the inputs at 20 times
  full scale: R1 and R3 their input currents, 2 x 20 x (2 + 0.5) uA, and R5 and R6 three
  conveyor terminals, each at most its C4 source, 4 IB at the largest IB. That is 320 uA. It
  runs one 10/0.5 um pmos unit at each corner at Vsg 1.2 V and Vsd 0.6 V (76 uA at cold_low,
  the least) and takes 5 units. The tool does not size the sink (120/0.5 um); the overload
  bench holds VREF within 5 mV at every corner.
- With 1 IB at rest in the output devices, the buffer's output impedance took the
  bandwidth at slow_hot from 15.6 to 12.8 MHz (the ac deck on both netlists, outside CI).
  With 2 IB it is back. More decoupling lowers it, as in the first prototype, where the
  impedance peak moved down: with a 50 x 50 um cap_cmim the bandwidth at slow_hot was
  11.7 MHz.
- The class AB stage adds 3 IB of supply (the floating pair's IB, the two stacks and the
  nmos bias, less the old 3 IB source, with 2 IB at rest in the output). The tool keeps the
  supply at the worst crossing at 1.3 mA, so IB at tt fell from 19.1 to 17.8 uA, and with
  the offset's replicas and base-current replica (8 IB more) to 15.3 uA.
- VREF with capacitance on it (design review DR28): RS keeps that capacitance out of the
  loop. Seen from VBUF, a capacitor C behind RS adds at most 1 / (2 w RS) of capacitance,
  1.6 pF at 5 MHz, whatever C is. A 1 nF capacitor on the pin makes a 16 kHz low-pass with RS,
  which suits a monitor or more decoupling. Before, the loop's phase margin was 62 degrees
  with nothing on the pin, 43.7 with 10 pF, 17.4 with 100 pF and 8.6 with 1 nF (the
  vref_loop bench's loop break on the committed netlist of commit 69156b8 at tt, outside CI),
  as the probe of DR28 found.
- The vref_loop bench opens the loop at the feedback gate of the pair with a 1 GH choke and
  a 1 F capacitor, which keep the closed loop's operating point. At tt with 100 pF on the pin
  it gives 66.1 degrees. A 2 mV step at the reference gate overshoots by 4.7 %, which is
  65.1 degrees for a second-order loop (tests/test_vref_buffer.py holds the two within
  10 degrees).

### Full scale

The targets file sets the full scale at 20 uA out (1.0 uA differential in at 26 dB) with
2 uA of common-mode current on each input. R1 is the largest that keeps E1 at 0.3 V with
that input at every corner and cold crossing. R6 is at most 3 Rx and less where E1 of
conveyor 3 needs it, since R6 and Rx carry the output current and move Y3. It came out at
2.1 Rx.

### Input trim

Untrimmed, R1 to R3 mismatch and the beta mismatch of conveyors 1 and 2 leave a common-mode
ratio whose sigma is about 4.7e-4, and the 40-sample statistic near 42 dB
(doc/attempts/cmrr_attempt1.md). We trim R3 once, as precision amplifiers do (architecture
section 3.3).

- R3 is R1 less half the trim element RT, in legs as wide as R1's. RT (87 ohm, one 5 um wide
  leg) runs from IN2 to TB, the top of R3's legs.
- A divider RD of 31 equal 500 ohm units spans RT, and tap k puts R3 plus k/31 of RT in
  front of Y2. A higher code lengthens R3 and lowers the ratio by 1.52e-4 a code. The range
  is plus and minus 2.35e-3, five of the tool's sigma.
- Y2 reaches its tap through two sg13_hv nmos switches (1/0.45 um) in series. The taps
  form eight groups of four. Tap k joins the node of its group when TAPSELECT(k mod 4) is
  high, and that node joins Y2 when GROUPSELECT(k div 4) is high.
- A static hv CMOS decoder (1/0.45 um nmos, 2/0.45 um pmos) makes the selects. Two
  inverters a bit drive it from the cell's own supply, four NOR2 gates decode bits 1 and 0,
  and eight NOR3 gates bits 4 to 2. A long device on each pin (0.5/20 um) holds an open pin
  at the reset code 16.
- Y1 reads IN1 through two always-on switches of the same size in series, so that Q1's
  base current meets the same on-resistance on both sides (design review DR19), and then
  through RY, a copy of the reset tap's source resistance (section "Offset").
- The trim takes 131 MOS (40 switches, 84 in the decoder, 5 pin holders and Y1's 2) and
  229 um2 of rppd body (RT and RD).
- The divider's units were 2 kohm at first. Y2 then meets the tap's source resistance, up
  to 7.75 units at mid-range, and at tt the ratios at codes 15 and 16 sat 6.9e-5 off the line
  through the two end codes, half a step. With 500 ohm units the bend is about an eighth of
  a step, and the divider loads RT by 0.54 %. The tool draws RT so that RT in parallel with
  RD is the element it sized.

We built three forms of the switches (doc/design_review.rst, issue 11 review):

| form | switches in series | MOS added | bandwidth tt, slow_hot | trimmed CMRR, 40 samples at slow_hot |
|---|---|---|---|---|
| one-hot, 5-to-32 decoder (the plan) | 1 | 323 | 18.7 MHz at tt, no corner run | not run |
| binary tree | 5 | 92 | 15.0, 13.1 MHz | 57.8 dB |
| two levels (built) | 2 | 131 | 17.4, 15.2 MHz | 59.7 dB |

- The plan's decoder made every transient time point cost 4.4 times as much as the
  untrimmed cell (74.5 s against 16.6 s for the first 2 us of the vce bench at tt, run side
  by side). The vce bench and its fault would not fit CI's hour on two cores.
- The tree puts five switches in front of Y2. Q1's base current through them, against the
  Y1 chain, drifts from the 27 C trim with the conveyors' beta mismatch, and at slow_hot the
  trimmed ratio spread to 1.33e-4 sigma (4.3e-5 at tt).
- Every form costs bandwidth. The untrimmed cell gave 27.7 MHz at tt. IN2's node already
  peaks to 65 kohm near 16 MHz there, and the switches' and the divider's capacitance on IN2
  moves that peak down. With the switches taken out and Y2 wired to tap 16, the bandwidth
  at tt is 22.5 MHz.

The code is set as in production: at 27 C and 3.3 V, with the corner's process, the bench
measures the ratio at codes 0 and 31 and takes the code nearest the zero of the line between
them (arraysizer/sizing/trim.py, code_for). A production tester does not know the step, and
the two ends give it, sign included.

## Sizing

`python -m arraysizer build` sizes the amplifier after the conveyor:

1. N = 8, the smallest centred array of Q_B units whose VT ln N reaches 50 mV at 27 C.
2. A replica of the bias and the buffer, with the conveyors' IB ports held at 0.8 V, runs at
   each corner. RP and RR are rescaled over four passes, so that the supply at 3.3 V and
   125 C stays within 1.3 mA (the row's 1.5 mA less what extraction may add) and VREF is
   1.2 V at tt. The supply is also checked at the 16 crossings at 125 C. With res bcs, IB
   there is 22 % above the lock's hot corners, which all have res wcs.
3. The conveyors are characterised at each corner's IB and VREF: two passes of replicas, and
   one AC run each for the pole of Iz / Ix (32.5 MHz for Z-, 49.4 MHz for Z+ at tt).
4. RC = 6 Rx (Rx is 902 ohm at tt), R6 as above, R1 from E1's headroom in 8 legs of about
   2,500 um2 of body in all, and R5 so that the mean gain over the corners is 26 dB.
5. RY is the reset tap's source resistance, and the base-current mirror's ratio is
   1 + (2 R6 + 14 Rx) / R5 at tt, 2.71, drawn as 11 units over 4 (section "Offset").
6. Each corner is checked: gain within 26 +- 0.5 dB, bandwidth at least 15 MHz (the
   prediction, which reads about a quarter above the ac bench), supply, E1's headroom, and
   the full-scale output under 2 IB. A miss stops the build and names the corner.

The model of the gain is the improved circuit (arraysizer.model.amplifier.improved) with
each conveyor's beta, alpha, Rx, Ry, Cy, Rz and Cz. Half the body capacitance of R1, R3 and R5
is added at Y1, Y2 and Y3, and each conveyor's current gain carries its pole. VREF is ideal
in the model.

## Results

From `signoff run signoff/cmia.toml` on the schematic on commit 8377220, with the trim, the
class AB buffer, the offset's replicas and the conveyors' PBC decoupling. The VCE column is
from `signoff sim signoff/cmia.toml vce --schematic` on commit 548aec2, whose vce bench runs
the outage with Gear integration (in the signoff run the outage run at hot_low stopped on a
collapsed time step). The other rows ended open only for rows that signoff/pending lists.
The tool's prediction is in brackets.

| corner | gain (dB) | bandwidth (MHz) | supply at 3.3 V (mA) | E1 headroom (V) | VCE (V) | trimmed CMRR (dB) |
|---|---|---|---|---|---|---|
| tt | 26.02 (26.02) | 14.8 (18.7) | 0.887 (0.885) | 0.412 (0.413) | 1.25 | 88.6 |
| slow_hot | 25.86 (25.89) | 12.8 (16.8) | 1.055 (1.045) | 0.559 (0.564) | 1.13 | 79.2 |
| fast_cold | 26.11 (26.05) | 16.6 (20.2) | 0.770 (0.776) | 0.311 (0.312) | 1.34 | 90.1 |
| cross_cold | 26.03 (25.97) | 15.6 (20.1) | 0.770 (0.776) | 0.312 (0.313) | 1.41 | 90.4 |
| cross_hot | 26.05 (26.07) | 13.6 (17.0) | 1.059 (1.050) | 0.562 (0.565) | 1.08 | 79.1 |
| cold_low | 25.92 (25.93) | 15.7 (19.7) | 0.767 (0.759) | 0.311 (0.311) | 1.48 | 89.6 |
| hot_low | 26.06 (26.08) | 13.2 (17.1) | 1.062 (1.053) | 0.562 (0.565) | 0.98 | 79.2 |

| corner | overload (full scale) | VREF loop's least phase margin (degrees) | bandwidth with 10 pF and 1 nF on VREF (MHz) | offset without mismatch (uA) |
|---|---|---|---|---|
| tt | 1.16 | 63.6 | 14.8 | -0.22 (-0.23) |
| slow_hot | 1.22 | 63.8 | 12.9 | -0.58 (-0.55) |
| fast_cold | 1.08 | 63.5 | 16.6 | +0.31 (+0.28) |
| cross_cold | 1.08 | 64.2 | 15.7 | +0.28 (+0.27) |
| cross_hot | 1.24 | 63.2 | 13.6 | -0.56 (-0.58) |
| cold_low | 1.08 | 61.6 | 15.7 | -0.30 (-0.26) |
| hot_low | 1.24 | 64.3 | 13.3 | -0.53 (-0.55) |

- The gain without mismatch spans 25.86 to 26.11 dB over the seven corners. The model reads
  it within 0.06 dB. Under mismatch it moves more (section "Offset").
- The bandwidth is 12.8 to 16.6 MHz against the 10 MHz row, for ideal current sources at IN1
  and IN2. Each input sits on 19.4 kohm, so any capacitance there counts. Driven through
  3.7 Mohm in parallel with 1 pF (a pad with ESD protection), the bandwidth was 6.2 to
  7.9 MHz, under 10 MHz at every corner, in the runs reported with issue 30 (10.4 MHz at
  slow_hot with 0.35 pF, about 0.8 MHz for each 0.1 pF). The model, which leaves out the
  trim's switches, the peak at IN2 and VREF's impedance, reads the ideal-source figure 21 to
  31 % high (section "Input trim"). Before the offset's replicas it was 15.4 to 19.9 MHz
  (commit ef0f960): the replicas' cascode gates load X, their drains load Y3, and IB fell
  from 17.8 to 15.3 uA at tt to keep the supply.
- The largest VCE is 1.48 V, QR's at its operating point at cold_low. QR's VCE is the Vsg of
  its base diode MPQD plus its Vbe, largest cold (1.479 V at the 32 crossings at -40 C, in
  an op run of each outside CI). Over the supply ramps and the outage no other npn13G2 passes
  1.28 V, Q41 of conveyor 1 after the 10 ns ramp at cold_low. After the outage no Q41 passes
  1.184 V (cold_low).
- The trimmed CMRR without mismatch is 79.1 to 90.4 dB over the corners, and over the 40
  samples at tt the statistic is 74.0 dB (untrimmed 46.0 dB).
- The overload figure is the least output beyond full scale, over the differential input
  from 1.5 to 20 uA each way, in units of the 20 uA full scale. Its least is 1.08 at the
  three cold corners, where the output compresses near 1.5 uA in.
- The offset row misses at three corners (section "Offset").
- With MC1 gone from conveyor 1, the cascode_removed fault, spec:vce fails at every corner
  (2.67 to 3.46 V in the run on commit c2cd304). In the run on commit 8377220 signoff could
  not judge the fault, since spec:vce also failed without it (the outage run at hot_low).
  With one R1 leg 5 % long the trim runs out at code 31, so both cmrr_corners (47.9 dB at
  worst) and the 40-sample cmrr (45.4 dB) fail.

### Overload, VREF and supply rejection

From the overload and ac benches of the Results run, for the datasheet:

| corner | VREF's largest move under overload (mV) | output under 20 times common-mode full scale (uA) | recovery after a 20 uA pulse (us) | supply rejection at 1 kHz, 1 MHz, 10 MHz (uA/V) |
|---|---|---|---|---|
| tt | 1.2 | 0.16 | 0.11 | 0.64, 5.6, 32 |
| slow_hot | 2.4 | 0.17 | 0.13 | 0.48, 5.6, 27 |
| fast_cold | 0.9 | 0.15 | 0.09 | 1.35, 5.8, 37 |
| cross_cold | 1.0 | 0.15 | 0.11 | 1.33, 5.9, 35 |
| cross_hot | 3.3 | 0.53 | 0.12 | 0.44, 5.5, 28 |
| cold_low | 1.0 | 0.15 | 0.11 | 0.48, 5.6, 35 |
| hot_low | 3.9 | 0.24 | 0.12 | 0.44, 5.5, 28 |

- Before the class AB stage VREF fell from 1.20 to 0.79 V at 20 uA of differential input
  at tt and the output read -1.5 uA (design review DR27). A DC sweep at tt (outside CI) of
  the first class AB netlist, edited by hand before the tool drew it, kept VREF within 3 mV
  with 133 uA into VBUF one way and 114 uA the other.
- The recovery is the time from the end of a 2 us pulse of 20 uA differential input until
  the output is back within 0.2 uA of its value before.
- The deck runs with Gear integration and reltol = 1e-4. With ngspice's defaults the time
  step collapsed on an HBT at a pulse's edge at one corner and at up to eight of the 32
  crossings, depending on the edges' speed. Also, the output then crept back over
  microseconds after the positive pulse (3.0 us of recovery at tt in the run on commit ef0f960), a tail
  that the tighter tolerance does not show.
- The common-mode ramps to 40 uA on each input drive Y1 and Y2 to 0.5 V, and conveyors 1
  and 2 saturate, yet the output stays within 0.6 uA of its rest value.
- The supply rejection at 1 MHz and 10 MHz is about two thirds and half of what it was
  before the offset's replicas (8.6 and 65 uA/V at tt, commit ef0f960). We have not traced
  which path changed.

### Offset

Without mismatch, the output at zero input is -0.58 to +0.31 uA over the corners (Results
run) against the offset row's 0.5 uA. It misses at slow_hot, cross_hot and hot_low, and the row stays in
signoff/pending. Before this work it was -1.49 to +0.50 uA (design review DR29).

What the cell does against it (design review DR31):

- Each Z output cancels its rest current with replicas of the X bias, a copy of the C4
  source and a copy of the X sink (doc/exccii_notes.md). Conveyor 3's Z+ residual was about
  -1.3 uA, the pmos and nmos units' 3.5 % mismatch on 2 IB, and is now its Q4 base current,
  -0.06 to -0.22 uA.
- Y2 reads the reset tap, in the middle of RD, through 3.9 kohm of divider, and Y1 now
  reads IN1 through RY, a copy of it. In the tool's model RC then carries no current at
  rest.
- A replica of Q1 at IB (QR) draws its base current from a pmos diode, and 11 units against
  4 put 2.71 times that into Y3. Conveyor 3 has three base currents that reach OUT with one
  sign: Q1's at Y3, gained by R5 / (R6 + Rx), Q4's in Z+, and Q4's in its loop, which lowers
  X3 by 6 VT Ib / IB. The mirror's ratio, 1 + (2 R6 + 14 Rx) / R5, cancels the three.

The tool predicts the offset from its replica tables (arraysizer/model/offset.py), and the
op bench prints the prediction beside the measured figure. The last three columns are the
prediction's parts:

| corner | measured (uA) | predicted (uA) | conveyor 3's Z+ (uA) | through X3 (uA) | Y3's current (uA) |
|---|---|---|---|---|---|
| tt | -0.22 | -0.23 | -0.10 | -0.13 | +0.07 |
| slow_hot | -0.58 | -0.55 | -0.22 | -0.33 | +0.11 |
| fast_cold | +0.31 | +0.28 | -0.06 | +0.35 | +0.12 |
| cross_cold | +0.28 | +0.27 | -0.08 | +0.36 | +0.15 |
| cross_hot | -0.56 | -0.58 | -0.13 | -0.45 | +0.02 |
| cold_low | -0.30 | -0.26 | -0.09 | -0.18 | +0.04 |
| hot_low | -0.53 | -0.55 | -0.12 | -0.42 | +0.03 |

The output is conveyor 3's Z+ plus X3's current, and X3's current is Y3's, gained about 4
times, plus conveyor 3's loop offset over R6 + Rx. Two terms are left in it:

- At 125 C the E1 sink, at Vds = E1 (0.56 V), carries about 2 % more than the X sink it is
  measured against (Vds near 0.29 V behind its cascode). X3 falls by about 1 mV, and X3's
  current by about 0.45 uA.
- At 3.63 V Z-'s nmos copy in conveyor 1, whose cascode's drain sits at the pmos mirror's
  node, copies about 0.4 % high, and Y3 gets about +0.1 uA.

doc/attempts/offset.md records the attempts. A cascode on the E1 sink with longer copy
cascodes meets the row (-0.28 to +0.23 uA), but the conveyor, sized for IB up to 80 uA,
leaves that cascode no headroom.

Every figure above is without mismatch. Under the kit's mismatch the conveyors' loop offsets
dominate. The four Vbe of conveyors 1 and 2 differ by a few mV, RC carries the difference,
and that current reaches conveyor 3's class A X stage, whose Rx moves with it. The output
offset then reaches the order of the full scale and the gain moves with it, some samples
falling outside 24 to 28 dB. The trim nulls the common-mode ratio, not this. We have not
characterised it with a run of our own.

### TRIM inputs

From `signoff sim signoff/cmia.toml trim_levels --schematic` on the tree of commit ef0f960
(the trim_levels bench; no row uses it, so signoff run skips it). TRIM0 holds low and TRIM4
holds high when open; their figures agree to the printed digits.

| corner | threshold (V) | pin current at mid-supply (uA), TRIM0 / TRIM4 | supply current added at mid-supply (uA) | first inverter's output with 1.8 V on the pin (V) |
|---|---|---|---|---|
| tt | 1.49 | 7.5 / 2.3 | 84 | 0.17 |
| slow_hot | 1.39 | 3.8 / 1.3 | 48 | 0.09 |
| fast_cold | 1.61 | 13.7 / 3.6 | 145 | 0.33 |
| cross_cold | 1.68 | 11.4 / 3.5 | 133 | 0.39 |
| cross_hot | 1.33 | 4.4 / 1.3 | 52 | 0.09 |
| cold_low | 1.32 | 7.0 / 2.0 | 51 | 0.04 |
| hot_low | 1.37 | 4.7 / 1.5 | 69 | 0.12 |

- The inputs are CMOS on the cell's supply with the switching threshold at 1.32 to 1.68 V.
  1.2 V logic does not drive them: a high reads as low at every corner.
- 1.8 V logic reads right at every corner only when its high level is above 1.68 V, the
  threshold at cross_cold. A 1.8 V driver that guarantees only 0.65 of its supply (1.17 V)
  does not read right at any corner. Drive the pins from the cell's own 3.3 V logic, or
  leave them open for the reset code.
- A pin held at mid-supply draws 48 to 145 uA of supply through its first inverter.

### Start-up and the folded cascode

At first the start-up peak reached 1.50 V at a crossing (ss, 3.63 V, -40 C) and 1.41 V at
cold_low. At start-up the IB port overshoots (0.98 V against 0.82 V settled) while the
conveyor's own bias PBC is still high. The X sink then pulls X down to 0.39 V with B4 at
1.19 V, and C4 sits one Vsg of the folded cascode above X. That Vsg, 1.28 V settled at that
crossing, is the base of the peak. We tried these on the schematic at that crossing:

| change | peak VCE (V) |
|---|---|
| none | 1.50 |
| start-up kick 0.5/4 or 0.5/10 um instead of 1/1 um | 1.49 |
| 1, 2 or 4 pF from each IB port to VSS | 1.46, 1.43, 1.36 |
| folded cascode 2x or 4x wider | 1.44, 1.30 |

The folded cascode is now 8 units of 30/0.5 um (240 um) in every conveyor, the exccii cell
included, which adds 90 um2 of gate to each X branch.

### Return after a supply outage

The vce bench also starts a run at the operating point, lets the supply fall to 0 V in
2 us, holds it there 10 us and brings it back in 200 ns, with OUT held at 1.2 V. The
conveyors' bias PBC is then left under ground. Each conveyor decouples PBC to VDD with MCP
(doc/exccii_notes.md), so that PBC follows VDD when the supply returns, before IB is back.
Outside CI we swept the return time on this deck (doc/attempts/vce_outage.md):

| netlist | corner | returns | largest VCE of conveyor 3's Q41 (V) |
|---|---|---|---|
| schematic | cross_cold | 10 ns to 2 us, 9 returns | 1.131 (10 ns) |
| schematic | fast_cold, tt, cold_low | 50 ns to 500 ns, 4 returns | 1.101 (fast_cold, 50 ns) |
| conveyors extracted | cross_cold, fast_cold, tt, cold_low | 100, 150 and 200 ns | 1.154 (cross_cold, 200 ns) |

The largest VCE of each of these runs is QR's (section "Results").

## Crossings

Outside CI we ran the ac deck and the op deck (at the crossing's supply and at 3.3 V) at the
128 crossings of the specification's ranges: ss, ff, sf and fs, with res, cap and hbt each at
bcs and wcs, 2.97 and 3.63 V, and -40 and 125 C. We ran them first on the schematic of commit
c840c36, before the trim, and again with the trim, on the schematic of commit dae73f3, before
the class AB buffer. Every run converged, the second time with rshunt as in signoff.

| figure | least | largest | before the trim |
|---|---|---|---|
| gain | 25.86 dB (ss, res bcs, cap bcs, hbt wcs, 2.97 V, 125 C) | 26.33 dB (ff, res wcs, cap bcs, hbt bcs, 3.63 V, -40 C) | 25.89 to 26.33 dB |
| bandwidth | 15.2 MHz (ss, all wcs, 2.97 V, 125 C) | 19.3 MHz (ff, res bcs, cap bcs, hbt wcs, 3.63 V, -40 C) | 24.7 to 30.0 MHz |
| supply at 3.3 V | 0.628 mA | 1.288 mA (ff, res bcs, cap bcs, hbt bcs, 125 C) | 0.63 to 1.288 mA |
| E1 headroom | 0.3007 V (fs, res wcs, cap bcs, hbt bcs, 2.97 V, -40 C) | | 0.3008 V least |

With the offset's replicas we ran the op, overload and vce benches at the 32 crossings of
process (ss, ff, sf, fs), the passives (res, cap and hbt together at bcs or at wcs), 2.97 and
3.63 V, and -40 and 125 C, outside CI: `signoff sim` on commit c2cd304 with a scratch copy
of the limits file that lists them and tt. Every run converged. The posts, which look for the
tool's prediction at each corner, fail at the crossings, so the figures are read from the
runs' logs.

| figure | at the 32 crossings | where | commit ef0f960, before the replicas |
|---|---|---|---|
| largest VCE | 1.320 V | ss, all wcs, 3.63 V, -40 C | 1.316 V |
| largest VCE at 125 C | 1.188 V | ss, all bcs, 3.63 V | 1.281 V |
| least E1 headroom | 0.3005 V | fs, all wcs, 2.97 V, -40 C | 0.3011 V |
| least overload figure | 0.969 | sf, all wcs, 3.63 V, -40 C | 1.10 |
| supply at 3.3 V | at most 1.293 mA | ff, all bcs, 125 C | 1.289 mA |
| offset | -0.61 to +0.31 uA | ss, all bcs, 2.97 V, 125 C; ff, all bcs, 3.63 V, -40 C | -1.51 to +0.50 uA |

- The overload figure falls under 1 at the eight crossings at -40 C with the passives at
  wcs, 0.969 to 0.97: near 1.5 times full scale in, the output reaches 19.4 uA one way
  where it must pass 20 uA. IB there is the least of all (wcs rppd under RP, cold), 2 IB is
  about 25 uA, and the X stage compresses before it. At the seven corners the least is
  1.08. We have not mended it: more IB needs more of the 1.3 mA that the hot crossings
  already use. It stands under cmia:spec:overload in signoff/pending.
- The offset passes 0.5 uA at the eight crossings at 125 C and 2.97 V (-0.53 to -0.61 uA),
  as at the corners there.
- The VCE figures are of the two supply ramps only. That bench ended before QR had settled.
  An op run of the schematic of commit 8377220 at the 32 crossings at -40 C (the four
  processes, res and hbt at bcs or wcs, 2.97 and 3.63 V) gives QR 1.479 V at most (ss, res
  bcs, hbt wcs, 3.63 V), 21 mV under the row.
- The vce bench's outage run on that schematic at the same 32 crossings: at -40 C the
  largest VCE is QR's, 1.474 V (ss, all wcs, 3.63 V), and no Q41 passes 1.23 V (the same
  crossing). At 125 C the largest is 1.159 V, conveyor 3's Q41 (ss, all bcs, 3.63 V). Every
  run converged at 1 ns steps, the 125 C ones with Gear integration and reltol = 1e-4 as
  the bench now runs it, the -40 C ones with ngspice's defaults.

The cmrr bench, without mismatch, also ran at the 128 crossings with the code set at 27 C
and 3.3 V. It chose code 15 or 16 each time, and CMRR lies between 79.5 dB (ff, res bcs, cap
bcs, hbt wcs, 3.63 V, 125 C) and 98.8 dB. The measured step is 0.985 to 1.018 of the tool's.

Before the trim we also ran the vce bench on the schematic of commit c840c36 at the 64
crossings at -40 C, where the corners gave the highest peaks. Every run converged. The peak VCE lies between
1.10 V (ff, res wcs, cap bcs, hbt bcs, 2.97 V) and 1.355 V (ss, res bcs, cap wcs, hbt wcs,
3.63 V), each on Q41 of conveyor 3 after the 10 ns ramp. We did not run it at the 64
crossings at 125 C, where the corners gave at most 1.09 V, and we have not run it at the
crossings with the trim. At the seven corners the peaks moved by less than 0.01 V.

The first sizing held the seven corners but missed two rows at crossings: 1.587 mA of supply
at ff, res bcs, 125 C, and 0.290 V of E1 headroom at fs, res wcs, -40 C. The tool now checks
both at the crossings (step 2 and step 4 above), and the figures in the table are after that
mend.

## CMRR, noise and swing

The cmrr bench (benches/cmrr.py, a command bench) runs two ngspice decks a corner or sample,
both with its seed, so both draw the same mismatch. The first sets the trim at 27 C and
3.3 V from codes 0 and 31. The second measures the ratio at the corner's own supply and
temperature with the reset code and with the chosen code. From the run of the Results
table:

| figure | value |
|---|---|
| trimmed CMRR, 40 samples at tt, mean less 3 sigma | 74.0 dB (mean 89.4, sd 5.1, least 80.9) |
| untrimmed, the same samples with the reset code | 46.0 dB (mean 73.3, sd 9.1) |
| trimmed ratio, largest of 40 | 8.9e-5 (half a step is 7.3e-5) |
| codes chosen over the 40 samples | 11 to 24 |
| sigma of the untrimmed ratio, measured | 4.19e-4 |
| sigma predicted by the tool | 4.53e-4 (rppd pair 4.40e-4, conveyor beta 1.08e-4) |
| measured step over the tool's, seven corners | 0.986 to 1.017 |
| trimmed CMRR without mismatch, seven corners | 79.1 to 90.4 dB (code 15) |

- The tool's sigma is 8 % over the measured one (cm_spread 0.93, inside the row's 0.5 to 2).
  On commit ef0f960, before the offset's replicas, the same seeds gave 76.1 dB trimmed,
  49.5 dB untrimmed and a measured sigma of 4.77e-4, and on commit c2cd304, before MCP,
  72.5 dB and 47.4 dB. The same seeds draw other samples from a changed netlist.
- Outside CI, on commit dae73f3, we ran the 40 samples with the code set at 27 C and CMRR
  measured at the corner (design review DR19, *trim samples*). The statistic was 59.7 dB at
  slow_hot and 66.9 dB at cold_low. At slow_hot the trimmed ratio moved by 1.1e-4 on average
  and spread to 1.0e-4 sigma. These corners are not the row's, which holds the samples at
  tt, but they show what is left of the margin there. On commit c2cd304 the same run at
  slow_hot (`signoff sim signoff/cmia.toml cmrr --schematic --samples 40 --corner slow_hot`)
  gives 64.4 dB (mean 85.0, sd 6.9); the trimmed ratio moves by 4.4e-5 on average and
  spreads to 7.6e-5 sigma.
- A sweep of all 32 codes at tt, 27 C and 3.3 V (*trim sweep*) falls monotonically in steps
  of 1.50e-4 to 1.54e-4, and lies at most 1.6e-5 off the line through the end codes.
- Input-referred noise at 100 kHz is 3.02 to 3.91 pA/rtHz over the corners (stretch, at
  most 3). R1's and R3's thermal noise alone is 1.26 to 1.46 pA/rtHz, and the switches in
  front of Y1 and Y2 add to the rest. Before the trim the worst was 3.31 pA/rtHz, and before
  the offset's replicas and RY 3.54 pA/rtHz (commit ef0f960).
- The output reaches 1 % THD at 100 kHz near 3 to 4 uA (2.9 to 4.0 uA over the corners; 3.9
  to 5.3 uA on commit ef0f960, at the higher IB), against
  the 40 uA stretch row. The distortion is second order and grows with the amplitude (0.4 %
  at 2 uA, 2 % at 10 uA at tt). It comes from conveyor 3's X stage, whose Rx moves with Ix
  while R6 is only 2.1 Rx. The swing deck at tt with fourier at each node (outside CI) gives,
  at 5 uA out, 0.00003 % THD across Y1 and Y2, 0.0014 % across RC, 0.0023 % at Y3 and
  1.13 % at X3, all against VBUF. The class AB buffer left the knee where it was, so VREF's
  sink was not the cause. The hard limit of that stage, 2 IB, is 26 to 37 uA.
- Every simulation of the cell runs with rshunt = 1e12 (signoff/cmia.toml). Without it the op
  deck found no operating point at fast_cold, and two of 40 samples at slow_hot none in the
  trim's production deck. A supply ramp of one of those samples, without rshunt, settles at
  VREF 1.222 V and 0.830 mA, so the cell starts.

## Not yet done

- The layout, and with it drc, lvs, pex, the area row and the post-layout figures. The
  rppd_leg_long fault patches the netlist writer until the layout generator exists.
- The offset row (section "Offset"): the E1 sink's Vds at the hot corners and Z-'s nmos
  copy at 3.63 V; the fix needs conveyors sized for the amplifier's IB range.
- The model holds VREF ideal and leaves out the trim's switches. It reads the bandwidth
  21 to 31 % high.
- E1's headroom at the worst crossing is 0.3007 V against the 0.3 V target (the tool's
  figure at the 48 cold crossings).
- The TRIM inputs switch at 1.32 to 1.68 V and are not made for 1.2 V or 1.8 V logic.
- QR's VCE at its operating point is 1.48 V at cold_low and 1.479 V at the worst crossing,
  21 mV under the vce row. It is MPQD's Vsg plus QR's Vbe and has no design margin.
