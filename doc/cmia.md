# cmia: current-mode instrumentation amplifier

cmia is the improved-CMRR instrumentation amplifier of the EXCCII thesis, section 4.1, built
from three one-X conveyors of release 1 with its own PTAT bias and buffered reference, on one
3.3 V supply. An input trim, set once as a production test sets it, brings the CMRR past
55 dB. It is sized by the tool (arraysizer.sizing.cmia) and signed off at schematic level.
The layout comes later (signoff/pending).

## Ports

| port | direction | function |
|---|---|---|
| IN1, IN2 | in | input currents into Y of conveyors 1 and 2 |
| OUT | out | output current, Z+ of conveyor 3, into a load held near 1.2 V |
| VREF | inout | the buffered reference, brought out for a monitor or more decoupling |
| TRIM4 .. TRIM0 | in | trim code, 0 to 31; an open pin reads the reset code 16, and a driver against its holder sources or sinks about 7 uA |
| VDD, VSS | inout | 3.3 V supply (2.97 to 3.63 V) and ground |

## Design

The signal path follows architecture section 3.2. IN1 and IN2 sit on R1 and R3 to VREF. RC
joins X of conveyors 1 and 2, so one current Ix = (Vy2 - Vy1) / (RC + 2 Rx) crosses it. Z- of
conveyor 1 (exccii_zminus) and Z+ of conveyor 2 (exccii_zplus) both give Ix to Y3, which sits
on R5 to VREF. X3 returns through R6 to VREF, and OUT is Z+ of conveyor 3 (exccii_zplus).
The ideal gain is Ad = 2 R1 / (RC + 2 Rx) x R5 / (R6 + Rx).

The conveyors are the release 1 variants, sized for IB = 10 to 80 uA. Every resistor is rppd
in series legs, with its body on VSS.

| resistor | legs | leg w x l (um) | R at tt (ohm) | body (um2) |
|---|---|---|---|---|
| R1 | 8 | 6.05 x 51.52 | 17,770 | 2,494 |
| R3 | 8 | 6.05 x 51.40 | 17,729 | 2,488 |
| RT, trim element | 1 | 5.00 x 1.35 | 84 | 7 |
| RD, trim divider | 31 | 2.00 x 3.60 | 15,506 | 223 |
| RC | 1 | 2.00 x 33.41 | 4,352 | 67 |
| R5 | 2 | 2.00 x 28.30 | 7,384 | 113 |
| R6 | 1 | 2.00 x 11.37 | 1,504 | 23 |
| RP | 1 | 2.00 x 22.29 | 2,915 | 45 |
| RR | 5 | 2.00 x 36.81 | 23,959 | 368 |

R values are the tool's nominal ones (sheet and heads at res_typ, 27 C, and the width offsets
of the kit's subcircuit and model, read from the kit).

### Bias

- IB is PTAT. Q_A (one npn13G2) and eight units of Q_B share a base. A pmos mirror (10/2 um
  units) forces equal currents, so RP carries VT ln 8 and IB = VT ln 8 / RP, 19.1 uA at tt.
  Rx = VT / (2 IB) is then RP / (2 ln 8), which tracks the other rppd resistors, and the gain
  is a ratio of resistors.
- Q_B's collector reaches the mirror diode through an hv nmos cascode MCB. Its gate CG sits
  one Vbe and one Vgs above VSS (QG and the diode MNG, fed by one pmos unit), so it is
  referenced to the emitter side as in the conveyors. Q_B's VCE is 0.61 to 0.82 V over the
  corners. Q_A and QG are diode-connected, as the conveyors' stack diodes are.
- Start-up: while CG is low, an always-on long pmos (0.5/20 um) holds SU high and MST draws
  current from the mirror diode. Once the loop runs, CG turns MSD on and SU falls to VSS.
- Three more pmos units give IB to the conveyors' IB ports.

### VREF

VREF is Vbe of Q_A plus IB RR, taken at the top of RR, and a two-stage amplifier buffers it
at unity gain. It is decoupled by a 36 x 36 um cap_cmim (about 2 pF) and compensated by a
26 x 26 um one (about 1 pF) from VREF to the first stage.

- We set VREF to 1.2 V at tt, not 1.15 V. E1 of each conveyor sits at VREF - Vbe of Q1,
  which is about IB RR, the PTAT part of VREF, and that part falls to 0.78 of its 27 C value
  at -40 C. With 1.2 V, E1 keeps 0.30 V at -40 C with the full-scale input applied. VREF
  rises to 1.26 V at 125 C.
- The buffer's output sink (120/0.5 um, 12 fingers) runs in weak inversion. In the first
  hand-sized prototype (R1 = 10 kohm, IB = 21 uA) with a 30/2 um sink, VREF's impedance
  peaked at 3.2 kohm near 12 MHz, and the amplifier's bandwidth fell from 28.7 MHz, which an
  ideal VREF gave, to 14.6 MHz at tt. More decoupling made it worse
  (10.5 MHz with 5 pF more), because the peak moved down. The wide sink brought the peak to
  0.9 kohm. The output currents of R5 and R6 return through VREF, and the capacitance of Y3
  to ground turns VREF's movement into an error at Y3.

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

- R3 is R1 less half the trim element RT, in legs as wide as R1's. RT (84 ohm, one 5 um wide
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
  base current meets the same on-resistance on both sides (design review DR19).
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
   one AC run each for the pole of Iz / Ix (37 MHz for Z-, 59 MHz for Z+ at tt).
4. RC = 6 Rx (Rx is 725 ohm at tt), R6 as above, R1 from E1's headroom in 8 legs of about
   2,500 um2 of body in all, and R5 so that the mean gain over the corners is 26 dB.
5. Each corner is checked: gain within 26 +- 0.5 dB, bandwidth at least 20 MHz, supply, E1's
   headroom, and the full-scale output under 2 IB. A miss stops the build and names the
   corner.

The model of the gain is the improved circuit (arraysizer.model.amplifier.improved) with
each conveyor's beta, alpha, Rx, Ry, Cy, Rz and Cz. Half the body capacitance of R1, R3 and R5
is added at Y1, Y2 and Y3, and each conveyor's current gain carries its pole. VREF is ideal
in the model.

## Results

From `signoff run signoff/cmia.toml` on the schematic with the trim, SIGNOFF OPEN, run on the
tree of commit dae73f3. The tool's prediction is in brackets.

| corner | gain (dB) | bandwidth (MHz) | supply at 3.3 V (mA) | E1 headroom (V) | VCE (V) | trimmed CMRR (dB) |
|---|---|---|---|---|---|---|
| tt | 26.13 (26.02) | 17.4 (25.2) | 0.884 (0.884) | 0.411 (0.411) | 1.16 | 82.8 |
| slow_hot | 25.92 (25.89) | 15.2 (22.8) | 1.054 (1.049) | 0.558 (0.562) | 1.09 | 90.7 |
| fast_cold | 26.26 (26.06) | 19.2 (26.7) | 0.765 (0.769) | 0.311 (0.311) | 1.19 | 95.5 |
| cross_cold | 26.15 (25.98) | 18.1 (26.6) | 0.768 (0.771) | 0.312 (0.312) | 1.24 | 98.6 |
| cross_hot | 26.15 (26.06) | 16.2 (22.9) | 1.056 (1.051) | 0.561 (0.563) | 1.04 | 95.9 |
| cold_low | 26.04 (25.94) | 18.8 (26.2) | 0.766 (0.763) | 0.310 (0.311) | 1.23 | 98.7 |
| hot_low | 26.16 (26.07) | 15.5 (23.1) | 1.058 (1.053) | 0.561 (0.563) | 0.94 | 96.0 |

- The gain spans 25.92 to 26.26 dB over the seven corners, 0.34 dB. The model reads it
  0.04 to 0.19 dB low.
- The bandwidth is 15.2 to 19.2 MHz. It passes the 10 MHz row but not the tool's 20 MHz
  target, and the model, which leaves out the trim's switches and the peak at IN2, reads it
  31 to 34 % high (section "Input trim"). Before the trim it gave 24.7 to 30.0 MHz.
- The largest VCE is on Q41, the X follower of conveyor 2 or 3, about 50 ns after the 10 ns
  supply ramp (1.24 V at cross_cold). The input steps give less.
- The three faults are caught. With MC1 gone from conveyor 1, spec:vce fails at every
  corner. With one R1 leg 5 % long the trim runs out at code 31 and leaves 47 to 50 dB, so
  both cmrr_corners and the 40-sample cmrr fail.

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

## Crossings

Outside CI we ran the ac deck and the op deck (at the crossing's supply and at 3.3 V) at the
128 crossings of the specification's ranges: ss, ff, sf and fs, with res, cap and hbt each at
bcs and wcs, 2.97 and 3.63 V, and -40 and 125 C. We ran them first on the schematic of commit
c840c36, before the trim, and again with the trim, on the cell of the Results table. Every
run converged, the second time with rshunt as in signoff.

| figure | least | largest | before the trim |
|---|---|---|---|
| gain | 25.86 dB (ss, res bcs, cap bcs, hbt wcs, 2.97 V, 125 C) | 26.33 dB (ff, res wcs, cap bcs, hbt bcs, 3.63 V, -40 C) | 25.89 to 26.33 dB |
| bandwidth | 15.2 MHz (ss, all wcs, 2.97 V, 125 C) | 19.3 MHz (ff, res bcs, cap bcs, hbt wcs, 3.63 V, -40 C) | 24.7 to 30.0 MHz |
| supply at 3.3 V | 0.628 mA | 1.288 mA (ff, res bcs, cap bcs, hbt bcs, 125 C) | 0.63 to 1.288 mA |
| E1 headroom | 0.3007 V (fs, res wcs, cap bcs, hbt bcs, 2.97 V, -40 C) | | 0.3008 V least |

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
| trimmed CMRR, 40 samples at tt, mean less 3 sigma | 72.4 dB (mean 89.5, sd 5.7, least 81.3) |
| untrimmed, the same samples with the reset code | 43.3 dB (mean 72.5, sd 9.7) |
| trimmed ratio, largest of 40 | 8.5e-5 (half a step is 7.6e-5) |
| codes chosen over the 40 samples | 4 to 21 |
| sigma of the untrimmed ratio, measured | 4.90e-4 |
| sigma predicted by the tool | 4.71e-4 (rppd pair 4.40e-4, conveyor beta 1.69e-4) |
| measured step over the tool's, seven corners | 0.985 to 1.018 |
| trimmed CMRR without mismatch, seven corners | 82.8 to 98.7 dB (codes 15 and 16) |

- The tool's sigma is 4 % under the measured one. Its pass prediction for the untrimmed
  statistic was 0.04 %, and the run missed by 11.7 dB.
- Outside CI we ran the 40 samples with the code set at 27 C and CMRR measured at the corner
  (design review DR19, *trim samples*). The statistic is 59.7 dB at slow_hot and 66.9 dB at
  cold_low. At slow_hot the trimmed ratio moves by 1.1e-4 on average and spreads to
  1.0e-4 sigma. These corners are not the row's, which holds the samples at tt, but they show
  what is left of the margin there.
- A sweep of all 32 codes at tt, 27 C and 3.3 V (*trim sweep*) falls monotonically in steps
  of 1.50e-4 to 1.54e-4, and lies at most 1.6e-5 off the line through the end codes.
- Input-referred noise at 100 kHz is 2.72 to 3.56 pA/rtHz over the corners (stretch, at
  most 3). R1's and R3's thermal noise alone is 1.28 to 1.49 pA/rtHz, and the switches in
  front of Y1 and Y2 add to the rest. Before the trim the worst was 3.31 pA/rtHz.
- The output reaches 1 % THD at 100 kHz near 5 uA (4.4 to 6.0 uA over the corners), against
  the 40 uA stretch row. The distortion is second order and grows with the amplitude (0.4 %
  at 2 uA, 2 % at 10 uA at tt). We expect it from the class A X stage of conveyor 3, whose
  Rx moves with Ix while R6 is only 2.1 Rx, but no run has separated the stages yet. The hard
  limit of that stage, 2 IB, is 33 to 46 uA.
- Every simulation of the cell runs with rshunt = 1e12 (signoff/cmia.toml). Without it the op
  deck found no operating point at fast_cold, and two of 40 samples at slow_hot none in the
  trim's production deck. A supply ramp of one of those samples, without rshunt, settles at
  VREF 1.222 V and 0.830 mA, so the cell starts.

## Not yet done

- The layout, and with it drc, lvs, pex, the area row and the post-layout figures. The
  rppd_leg_long fault patches the netlist writer until the layout generator exists.
- The model holds VREF ideal and leaves out the trim's switches. It reads the bandwidth
  31 to 34 % high.
- E1's headroom at the worst crossing is 0.3008 V against the 0.3 V target.
