# Offset row: attempts

The offset row holds the amplifier's output at zero input within 0.5 uA at every corner
(design review DR29). It was -1.49 to +0.50 uA before this work. It is -0.58 to +0.31 uA on
the committed netlist and still misses at three corners, so it stays in signoff/pending. The
tool predicts it within 0.05 uA at every corner (doc/cmia.md, section "Offset").

## Where the offset comes from

The tool's model (arraysizer/model/offset.py) splits the output at rest into:

- each Z output's residual with X unloaded, read from the conveyor's replica tables;
- RC's current, from Y2's base current across the trim tap's resistance and the two loops'
  X-Y voltages;
- Y3's current, the Z residuals of conveyors 1 and 2 less Q1's base current in conveyor 3,
  gained by R5 / (R6 + Rx) into X3;
- conveyor 3's loop, X3 - Y3 = VT ln(I2 I3 / (I1 I4 / 2)), which drives R6.

Two terms are left on the committed netlist, of opposite sign:

- The E1 sink ME1 sits at Vds = E1, 0.35 V cold and 0.61 V hot, and the X sink and the pmos
  reference's sink, which set Q4's and the stack's currents, sit near 0.29 V behind their
  cascodes. ME1 then carries about 2 % too much at 125 C, Q1 takes all of it, and X falls by
  about 1 mV. Into R6 that is about -0.5 uA at the hot corners.
- Z-'s nmos copy has its cascode's drain at the pmos mirror's node, 1 to 1.6 V above the
  fold mirror input's, and copies about 0.4 % high at 3.63 V. Through Y3 that is about
  +0.3 uA at the cold corners, which run at 3.63 V.

## Attempts

Each row is one change tried, with the run that measured it. The study runs are
`signoff sim signoff/cmia.toml op --schematic --out build/offset_study/op`, then
`python3 doc/attempts/offset_study.py build/offset_study/op`, which edits copies of
cells/cmia.spice (commit c2cd304) and runs the op bench's own decks at the seven corners.

| attempt | offset over the corners (uA) | why it was not kept |
|---|---|---|
| 1. A cascode on the fold source MPF, so that it and the Z cancellation source sit at one Vsd | not built | the tool's margin check stopped the build: at IB = 80 uA, 2.97 V and 125 C the cascode was 242 mV into triode, since C4 sits one Vsg above X |
| 2. A cascode on ME1, two nmos cascode units on VBN | +0.01 to +0.67 (study) | the cold term is then alone; and ME1's cascode leaves saturation from IB = 40 uA up (its margin in the tool's tables is -0.05 to -0.08 V at 40 uA and about -0.19 V at 80 uA), where the conveyor's vds_margin row holds every MOS 50 mV out of triode |
| 3. Every IB-gated nmos and the VBN diode at 4 um instead of 2 um, W doubled | -0.31 to +0.44 (study) | meets the row with 0.06 uA to spare, but adds about 1,700 um2 of gate to each conveyor, which the amplifier's 40,000 um2 area row can't take |
| 4. The two copy cascodes with high drains (Z-'s copy, the pmos reference's sink) at twice the length | -0.84 to -0.16 (study) | removes the cold term and leaves the hot one alone; 720 um2 more gate in conveyor 1 and 240 um2 in each of the others |
| 2 and 4 together | -0.28 to +0.23 (study) | meets the row, but for ME1's cascode as in 2 |

Attempts 2 and 4 together are the change that the offset needs. ME1's cascode does not fit
the conveyor as it is sized: even at 20 uA, near the amplifier's own IB of 13 to 18 uA, its
margin in the tool's tables is only 0.01 to 0.09 V. It needs conveyors sized for the
amplifier's IB range (the IB range as an input of the targets file, architecture section 1)
or a cascode bias of its own, lower than VBN.
