# cmia: current-mode instrumentation amplifier

cmia is the improved-CMRR instrumentation amplifier of the EXCCII thesis, section 4.1, built
from three one-X conveyors of release 1 with its own PTAT bias and buffered reference, on one
3.3 V supply. It is sized by the tool (arraysizer.sizing.cmia) and signed off at schematic
level. The layout and the CMRR trim come later (signoff/pending).

## Ports

| port | direction | function |
|---|---|---|
| IN1, IN2 | in | input currents into Y of conveyors 1 and 2 |
| OUT | out | output current, Z+ of conveyor 3, into a load held near 1.2 V |
| VREF | inout | the buffered reference, brought out for a monitor or more decoupling |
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
| R1, R3 | 8 | 6.05 x 51.47 | 17,771 | 2,491 |
| RC | 1 | 2.00 x 33.31 | 4,352 | 67 |
| R5 | 2 | 2.00 x 28.22 | 7,385 | 113 |
| R6 | 1 | 2.00 x 11.34 | 1,505 | 23 |
| RP | 1 | 2.00 x 22.29 | 2,924 | 45 |
| RR | 5 | 2.00 x 36.81 | 24,030 | 368 |

R values are the tool's nominal ones (sheet and heads at res_typ, 27 C).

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

From `signoff run signoff/cmia.toml` on the schematic, SIGNOFF OPEN, run on the tree of
commit c840c36 before that commit gave the vce bench its 30 minutes. The tool's prediction is
in brackets.

| corner | gain (dB) | bandwidth (MHz) | supply at 3.3 V (mA) | E1 headroom (V) | VCE (V) | IB (uA) |
|---|---|---|---|---|---|---|
| tt | 26.14 (26.02) | 27.7 (25.2) | 0.884 (0.883) | 0.411 (0.411) | 1.16 | 19.1 |
| slow_hot | 25.96 (25.89) | 24.7 (22.8) | 1.054 (1.049) | 0.559 (0.562) | 1.09 | 22.9 |
| fast_cold | 26.26 (26.06) | 30.0 (26.7) | 0.765 (0.769) | 0.311 (0.311) | 1.19 | 16.5 |
| cross_cold | 26.16 (25.98) | 29.2 (26.6) | 0.768 (0.771) | 0.312 (0.312) | 1.24 | 16.5 |
| cross_hot | 26.16 (26.06) | 25.4 (22.9) | 1.056 (1.051) | 0.561 (0.563) | 1.03 | 22.9 |
| cold_low | 26.04 (25.93) | 29.4 (26.1) | 0.766 (0.763) | 0.311 (0.311) | 1.23 | 16.5 |
| hot_low | 26.17 (26.07) | 25.0 (23.1) | 1.058 (1.053) | 0.562 (0.563) | 0.94 | 22.9 |

- The gain spans 25.96 to 26.26 dB over the seven corners, 0.30 dB.
- The model reads the gain 0.07 to 0.20 dB low and the bandwidth 8 to 13 % low.
- The largest VCE is on Q41, the X follower of conveyor 2 or 3, about 50 ns after the 10 ns
  supply ramp (1.24 V at cross_cold). The input steps give less.
- The cascode_removed fault is caught. With MC1 gone from conveyor 1, spec:vce fails at
  every corner, with 2.80 to 3.62 V on Q1 of conveyor 1 (3.26 V at tt).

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

Outside CI we ran the ac deck and the op deck (at the crossing's supply and at 3.3 V) on the
schematic of commit c840c36 at the 128 crossings of the specification's ranges: ss, ff, sf and
fs, with res, cap and hbt each at bcs and wcs, 2.97 and 3.63 V, and -40 and 125 C. Every run
converged.

| figure | least | largest |
|---|---|---|
| gain | 25.89 dB (ss, res bcs, cap bcs, hbt wcs, 2.97 V, 125 C) | 26.33 dB (ff, res wcs, cap bcs, hbt bcs, 3.63 V, -40 C) |
| bandwidth | 24.7 MHz (ss, all wcs, 2.97 V, 125 C) | 30.0 MHz (ff, res bcs, cap bcs, hbt wcs, 3.63 V, -40 C) |
| supply at 3.3 V | 0.63 mA | 1.288 mA (ff, res bcs, cap bcs, hbt bcs, 125 C) |
| E1 headroom | 0.3008 V (fs, res wcs, cap bcs, hbt bcs, 2.97 V, -40 C) | 0.573 V |

We also ran the vce bench on the schematic of commit c840c36 at the 64 crossings at -40 C,
where the corners gave the highest peaks. Every run converged. The peak VCE lies between
1.10 V (ff, res wcs, cap bcs, hbt bcs, 2.97 V) and 1.355 V (ss, res bcs, cap wcs, hbt wcs,
3.63 V), each on Q41 of conveyor 3 after the 10 ns ramp. We did not run it at the 64
crossings at 125 C, where the corners gave at most 1.09 V.

The first sizing held the seven corners but missed two rows at crossings: 1.587 mA of supply
at ff, res bcs, 125 C, and 0.290 V of E1 headroom at fs, res wcs, -40 C. The tool now checks
both at the crossings (step 2 and step 4 above), and the figures in the table are after that
mend.

## CMRR, noise and swing

These three come with the next issue. What is built so far runs in `signoff run`:

- The cmrr bench measures the untrimmed amplifier. Over 40 mismatch samples at tt the
  statistic is 41.6 dB against the 55 dB row. The sigma of the common-mode ratio is 4.78e-4,
  and the tool predicts 4.71e-4 from the kit's mismatch data. doc/attempts/cmrr_attempt1.md
  records the attempt and why only a trim reaches the row.
- Input-referred noise at 100 kHz is 2.63 to 3.31 pA/rtHz over the corners (stretch, at most
  3). R1's and R3's thermal noise alone is 1.28 to 1.49 pA/rtHz, so the rest of the amplifier
  adds about as much again.
- The output reaches 1 % THD at 100 kHz near 5 uA (4.4 to 6.0 uA over the corners), against
  the 40 uA stretch row. The distortion is second order and grows with the amplitude (0.4 %
  at 2 uA, 2 % at 10 uA at tt). We expect it from the class A X stage of conveyor 3, whose
  Rx moves with Ix while R6 is only 2.1 Rx, but no run has separated the stages yet. The hard
  limit of that stage, 2 IB, is 33 to 46 uA.

The tool sizes the trim from its sigma (arraysizer/sizing/trim.py): a half-range of
2.35e-3 of R3, five sigma, in 31 steps of 1.52e-4 over 32 taps, which takes a trim element of
84 ohm. The leg rule of architecture section 3.3 allows a half-range up to 2.55e-3 for 8 legs,
and with one R1 leg 5 % long the tool predicts 48.3 dB trimmed, under the 55 dB row. The
trim's element, divider, switches and decoder are not drawn yet.

## Not yet done

- The layout, and with it drc, lvs, pex, the area row and the post-layout figures.
- The input trim and its code search, and with them the cmrr and cmrr_corners rows (the next
  issue).
- The model holds VREF ideal. The measured bandwidth is 8 to 13 % above the prediction.
- E1's headroom at the worst crossing is 0.3008 V against the 0.3 V target.
- A first netlist with the trim (element, 31-unit divider, 32 tap switches, an always-on Y1
  switch, a 5-to-32 decoder) found no operating point in the op deck at tt. With the divider
  taken out it converged with VREF at 0.34 V instead of 1.2 V. The cell as it stands, nearly
  the same circuit, converges to 1.2 V, so the amplifier's DC solution is fragile. That
  netlist is not kept.
