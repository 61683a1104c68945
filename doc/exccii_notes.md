# exccii conveyor, version 2

We size the conveyor from its Rx target and from the headroom that the coldest and hottest
corners leave at the low supply. IB follows from Rx = VT / (2 IB) (the CCCII paper,
section II) at 27 C, and the tool solves every device so that each MOS keeps 50 mV out of
triode and each npn13G2 keeps its base-collector junction under +0.2 V at all seven corners
over IB = 10 to 80 uA. The layout places each mirror in one row in common centroid, with the
HBTs beside their sinks.

## Design

- The input is an npn-only translinear loop. Y drives the follower Q1 onto E1, the diodes Q2
  and Q3 lift it back to B4 = Y + Vbe, and each X is a follower Q4 of twice the emitter area
  at 2 IB. A cascoded pmos source of IB feeds B4, so the loop tops out one Vbe above Y. The
  cascode holds the source at the pmos reference's Vsd, so the stack's current does not move
  with VDD.
- Q1's collector goes to VDD through an hv nmos cascode MC1 whose gate sits at B4. MC1 is
  wide (eight fingers of 20/0.5 um) so that its Vgs, less Q1's Vbe, keeps Q1's VBC under
  +0.2 V at 125 C.
- Q4's collector is folded. A pmos source of 4 IB feeds C4, and a pmos cascode gated by X
  carries the rest, 2 IB plus the signal, down to a wide-swing cascoded nmos mirror. C4 sits
  one Vsg above X, so Q4's VCE is one Vsg and its VBC is Vbe - Vsg, -0.46 to -0.27 V.
- Z+ is a cascoded copy of the nmos mirror, and Z- a copy through a cascoded pmos mirror.
  At rest the fold carries the C4 source's 4 IB of pmos less the X sink's 2 IB of nmos, and
  each Z cancels that with replicas of the same two devices (design review DR29, DR31). Z+
  has a copy of the C4 source and a copy of the X sink on it. Z- has a replica fold at half
  scale (a 2 IB pmos copy and an IB nmos copy) into an nmos diode, which its cancel sink
  copies twice. The pmos copies have their cascode's gate on X, as the folded cascode has,
  so their drains sit near C4 and their Vsd is the C4 source's. The pmos and nmos units'
  ratio then drops out of the residual, which was 3.5 % of 2 IB (about -1.3 uA in the
  amplifier) with plain 2 IB sources.
- Every IB-gated nmos is a main device of one size (30/2 um a unit of IB) behind a cascode
  gated by VBN. Every pmos main (20/1 um a unit) is gated by PBC, behind a cascode gated by
  VBP where headroom allows. The reference inputs are wide-swing, with the main's gate on
  the cascode's drain.
- VBP comes from a pmos diode fed by an uncascoded IB sink, and VBN from an nmos diode fed
  from VBP. No loop of cascodes can therefore rest at zero current.
- MCP, 10 pmos units (200/1 um) with drain and source on VDD, decouples PBC to VDD. After a
  supply outage PBC is left under ground. Without MCP it lagged VDD by about 0.8 V when the
  supply returned, while IB was still absent, and the fold source lifted C4 with VDD
  (doc/attempts/vce_outage.md).

The generator takes the list of outputs. It writes three cells, each as a netlist with its
predicted supply current.

| cell | outputs | devices | gate area (um2) | supply at tt, 40 uA, predicted / simulated (uA) |
|---|---|---|---|---|
| exccii | X1, X2, each with Z+ and Z- | 72 | 6,060 | 1,347.2 / 1,347.3 (33.7 IB) |
| exccii_zplus | X1 with Z1+ (amplifier conveyors 2 and 3) | 31 | 2,380 | 530.0 / 530.2 (13.3 IB) |
| exccii_zminus | X1 with Z1- (amplifier conveyor 1) | 39 | 2,700 | 614.1 / 614.2 (15.4 IB) |

The simulated supply is an operating point of each netlist at tt on commit c2cd304, before
MCP, which carries no current (tests/test_predictions.py holds the two within 2 %). The
replicas cost 2 IB a Z+ and 2 IB a Z- of supply, and take the full cell's gate area from
4,085 to 5,860 um2. MCP adds 200 um2 to each cell.

## Ports

| port | direction | bias | note |
|---|---|---|---|
| Y | in | 1.2 V in the benches | high impedance, Ry above 20 Mohm |
| X1, X2 | in/out | follows Y | Rx to Y, class A (abs(Ix) < 2 IB) |
| Z1P, Z2P | out | 1.2 V in the benches | +alpha Ix into the pin |
| Z1N, Z2N | out | 1.2 V in the benches | -alpha Ix into the pin |
| IB | in | about 0.5 to 1.0 V | bias current, 10 to 80 uA, into a wide-swing nmos input |
| VDD, VSS | supply | 2.97 to 3.63 V, 0 V | |

## Sizing

`python -m arraysizer build targets/chip1.toml` solves the sizes in this order
(arraysizer/sizing/solve.py).

1. Density tables at every corner. Each hv nmos and pmos length (0.5, 1, 2, 4 um) is swept
   over current density, diode-connected, for Vgs and Vdsat, with a mirror output for the
   Early voltage.
2. Lengths come from output resistance. The E1 sink's 2 VT / VA may take 1 % of beta, which
   gives 2 um. The fold source's about 4.8 VT / VA may take 0.3 % of alpha, and the stack
   source's 3 VT / VA 0.2 % of beta. Both give 1 um.
3. The nmos main width comes from E1's headroom at 80 uA, looked up by current density: its
   Vdsat is held at E1 - 60 mV.
4. The cascodes and bias diodes come from the wide-swing window. For each cascode width, the
   bias diode's W/L is bisected to where the main's and the cascode's worst margins meet, over
   all corners at 10 and 80 uA. The narrowest cascode that leaves 60 mV is taken. The nmos
   window is narrow (61 mV) and sets a 160 um cascode a unit.
5. The pmos main and the folded cascode come from the fold source's headroom,
   VDD - X - Vsg(folded cascode), at 80 uA. The folded cascode takes 8 units, not 2: at
   start-up it carries the whole fold current, and its Vsg sets Q4's VCE (doc/cmia.md,
   "Start-up and the folded cascode").
6. MC1 comes from Q1's VBC, held under +0.17 V.

Then two passes of replicas give every node's level and every device's margin, current and
small-signal terms at 10, 20, 40 and 80 uA and every corner. The first pass runs the bias
block from an ideal IB; the second places each device or branch at those levels
(arraysizer/kit/tables.py). The margin check fails with the corner, the IB and the device
when any MOS is under 50 mV or any npn13G2 over +0.2 V. The sizes are in build/exccii/sizing.json.

## Results

`signoff run signoff/exccii.toml` on the extracted cell, seven corners: SIGNOFF PASS, run on
commit 8377220 (with MCP). The datasheet, doc/exccii.md, comes from the same run. The run on
commit c2cd304, before MCP, is in brackets where it differs.

| row | limit | worst | corner |
|---|---|---|---|
| beta_err | at most 0.5 % | 0.025 % | slow_hot |
| alpha_err | at most 1 % | 0.0021 % | cold_low |
| rx_err | at most 10 % | 0.62 % | cold_low |
| ry_err | at most 20 % | 1.72 % | slow_hot |
| cy_err | at most 20 % | 13.10 % (13.99 %) | slow_hot |
| rz_err | at most 20 % | 0.053 % | slow_hot |
| cz_err | at most 20 % | 5.06 % (5.05 %) | hot_low |
| vrange (stretch) | at least 1.5 V | 0.32 V, missed | slow_hot |
| irange (stretch) | at least 80 uA | 152 uA | cross_hot |
| vds_margin (project) | at least 50 mV | 59.4 mV, MPSC at 80 uA | slow_hot |
| vbc (project) | at most +0.2 V | +0.173 V, Q1 at 80 uA | slow_hot |
| zspan (project) | at least 1.5 V | 2.3 V | slow_hot |

cy_err was 7.51 % before the replicas and the stack's cascode (commit 0d28ed2). We have not
traced which part of Y's capacitance the model now misses.

Both faults are caught in the same run: alpha_sign by the tool's cross-check, and
guard_ring_deleted by the guard-ring rule ("no ring" on Q1, Q2 and Q3).

The margins bench leaves out every MOS finger whose drain and source share a net, 38 in the
extracted cell: MCP's 20 and the shorted dummies. Their Vds is zero by construction.

At the two crossings that joined the lock, the extracted cell with 2 units of folded cascode
(the run of commit 8137622) gave these figures.

| corner | beta | alpha Z+ / Z- | Rx at 10, 20, 40, 80 uA (ohm) | least margin | largest VBC |
|---|---|---|---|---|---|
| cold_low | 0.99389 | 0.99502 / 0.99659 | 1054.5, 543.3, 287.4, 159.3 | 74.3 mV, MND2 at 10 uA | +0.104 V, Q1 |
| hot_low | 0.99444 | 0.99533 / 0.99717 | 1817.4, 920.7, 472.1, 247.5 | 61.2 mV, MB0C at 80 uA | +0.073 V, Q1 |

The Z compliance spans at 40 uA are 2.3 V to 2.9 V over the four outputs and seven corners.

## Crossings

Outside CI we ran the margins bench and the vyvx deck on the extracted cell at the 128
crossings of the specification's ranges. These are ss, ff, sf and fs, with res, cap and hbt
each at bcs and wcs, 2.97 and 3.63 V, and -40 and 125 C. We ran them on the release 1 style
layout with 2 units of folded cascode, again with 8 (commit c840c36), and on the compact layout
of commit e22c7f7 (`signoff sim` with a scratch configuration of the 128 corners, 256 runs in
577 s, four at a time). Every run converged, and none fails.

| worst | 2 units | 8 units | compact layout | crossing |
|---|---|---|---|---|
| least Vds - Vdsat | 55.5 mV, MB0C at 80 uA | 55.5 mV, MB0C at 80 uA | 55.5 mV, MB0C at 80 uA | ff, 3.63 V, 125 C |
| largest VBC | +0.185 V, Q1 at 80 uA | +0.185 V, Q1 at 80 uA | +0.185 V, Q1 at 80 uA | ss, hbt bcs, 2.97 V, 125 C |
| beta | 0.99387 to 0.99471 | 0.99403 to 0.99470 | 0.99387 to 0.99479 | |

- The vyvx post script has no prediction for a crossing, so it failed at each of them. We read
  beta from the deck's own output and leave beta_err out at the crossings.
- vrange, from the deck's sweep with the post script's own span function, is 0.32 V at the
  least (ss, sf and fs with hbt wcs, 3.63 V, 125 C), against the stretch row's 1.5 V.
- Every operating point needed dynamic gmin stepping, and each completed, as in the sign-off's
  own logs.

## Layout

The generator (arraysizer/layout/exccii.py) draws the full cell and both one-X variants from
the same netlists, in four rows from the bottom (architecture section 4.1).

| row | blocks |
|---|---|
| nmos | the D41 and D42 mirrors, MNDk in the middle of MNOk and MNMk, each under its cascodes |
| nmos | the IB mirror, MB0 in the middle of MRV, MRP, ME1, MXk and MNKk, under its cascodes |
| HBT | Q1, Q2 and Q3 with MC1 in one substrate ring; Q41 and Q42 in another, with MFC1 and MFC2 in an NWell ring beside it |
| pmos | the PBC mirror (MP0 in the middle of MPS, MPFk and MPKk), the PM1, PM2 and VBP mirrors, and MVBN in a ring of its own |

- Each mirror is one mirror_row (doc/layout_primitives.md). Its main devices are interdigitated
  in common centroid with a shorted dummy finger at each end, and its cascodes stand above them
  in the same order.
- Each MOS row sits in one guard ring, no device more than 17 um from it (LU.b allows 20).
- The IB mirror's row lies next to the HBTs, so that E1 and X1 reach their sinks across one
  ring.
- Every pad rises on a Metal3 strap in a column of its own to a Metal4 track of its net over
  its row. A net in more than one row runs on a Metal5 trunk. The supplies run on 3 um Metal4
  tracks (1.5 um in the HBT row) and 4 um Metal5 trunks, and each source rail has a pad every
  10 um.
- The rows are packed to the least area among a few row widths. A device that belongs to no
  mirror joins a row of its kind or stands in a ring of its own beside any row.
- Two rows that both hold an NWell ring lie 1.10 um apart ring to ring, so that their NWells
  keep NW.b. Other rows lie 0.6 um apart (two nmos rows) or 1.0 um (rows of two kinds).
- MCP joins the PBC mirror's row as more fingers with the drain on VDD.

`signoff run signoff/exccii.toml` checks all three cells in DRC, LVS and extraction, and the
own rules (doc/rules.md) run on each. The areas are those of its run on commit 8377220. The
gate area counts MOS only.

| cell | size (um) | area (um2) | MOS gate area (um2) | gate density |
|---|---|---|---|---|
| exccii | 145.6 x 121.6 | 17,705 | 6,060 | 34.2 % |
| exccii_zplus | 74.0 x 118.1 | 8,747 | 2,380 | 27.2 % |
| exccii_zminus | 72.1 x 132.2 | 9,529 | 2,700 | 28.3 % |

The release 1 style layout of the same netlist was 48,996 um2 (8.7 %).

### Wiring at Y and Z

From the extracted full cell (capacitance only), at tt and 40 uA, as the tool's post-layout
model counts it. The device part is that model without the wiring.

| node | devices (fF) | wiring (fF) | wiring share | wiring in the release 1 style layout (fF) |
|---|---|---|---|---|
| Y | 0.51 | 0.42 | 45 % | 1.8 |
| Z1+ | 135.2 | 35.7 | 21 % | 58.7 |
| Z1- | 125.8 | 39.4 | 24 % | 62.1 |
| Z2+ | 135.2 | 33.3 | 20 % | 45.9 |
| Z2- | 125.8 | 42.0 | 25 % | 52.8 |

- Coupling from a Z node to its own cascodes' sources is left out, because the cascode
  returns that current to Z (16.5 fF from each Z to NK1, NO1 and the others).
- Coupling from a Z node to the input of a mirror that feeds it counts 1 + ratio times,
  because the mirror repeats the coupled current at its output. These are Z1- to PM1 (7.2 fF)
  and IB, Z1+ to D41 (7.9 fF) and PBC, and the same for Z2. The compact layout brings these
  lines close to the outputs, where the release 1 style layout kept them apart.
- The largest part of the Z wiring is coupling to the cascodes' gate net VBN, 10 to 20 fF. We
  did not trace which shapes carry it.

The second rule came from the signoff run of commit e22c7f7, where the Z- outputs read 5 to
8 % over the tool's Cz (Z1- at hot_low 169.1 against 156.2 fF, cz_err 8.27 %). Moving every Y
and Z track 1 um from its neighbours took only 3 fF off Z1- (`signoff sim ... yz` on a copy
with that change, not kept). With the mirror inputs counted, the run of commit 0d28ed2 gives
cz_err 2.30 to 2.93 % over the seven corners (Z1- at hot_low 169.1 against 164.3 fF).

## Extraction

exccii is signed off on capacitance-only extraction. We ran the four benches at tt on both
extractions: of the release 1 style layout of commit c840c36 (4 runs at a time), and of the
compact layout of commit 57cb215 (`signoff sim` of each bench at tt with a scratch copy of
signoff/exccii.toml set to "rc", 4 runs at a time, against the sign-off run of 0d28ed2).

| figure | RC against C, release 1 style | RC against C, compact |
|---|---|---|
| Rx, 40 uA | +0.07 % | +0.50 % |
| beta | -0.02 % | -0.03 % |
| alpha Z1+ / Z1- | +0.05 % / +0.07 % | -0.03 % / -0.02 % |
| Cy / Cz1+ / Cz1- | +0.15 % / +0.09 % | +0.35 % / +0.02 % / +0.20 % |
| Ry | -3.2 % | -4.9 % |
| Rz Z1+ / Z1- | -4.9 % / -4.3 % | -3.0 % / -2.8 % |
| bench time with RC | 198 s against 53 s | vyvx 39 s, yz 55 s, rx 95 s, ixiz 159 s |

- Every RC figure stays inside its row with the tool's C-based predictions (rx_err 0.41 %,
  ry_err 5.7 %, rz_err 3.1 %, cz_err 2.6 %).
- Rx rises by 0.5 %, the wiring between X and Q4's emitter, which the tool reads from an RC
  extraction only.
- At cold_low with wire resistance, the ixiz Z sweeps of the release 1 style layout fell back
  to a transient operating point and had not finished after 25 minutes. We have not run the
  compact layout with RC at any corner but tt.

## Misses and limits

- vrange (stretch) misses, 0.33 V against 1.5 V. The class-A X stage's Rx moves with Ix under
  the vyvx bench's 10 kohm load, as in release 1.
- The full cell misses the plan's 12,000 um2 with the Z cancellation's replicas: 17,705 um2
  (11,984 um2 before them, commit 0d28ed2). The one-X variants miss the plan's 4,500 um2:
  8,747 um2 (exccii_zplus) and 9,529 um2 (exccii_zminus). Their devices are sized for IB up
  to 80 uA (wide cascodes of 320/0.5 um), while the amplifier's conveyors run at 13 to 18 uA,
  where the same solve gives narrower ones. The IB range as an input of the targets file
  (architecture section 1) is the lever.
- The variants' rows are as tall as the full cell's (the 20 um cascode fingers), so they pack
  worse than it does (43 % and 47 % of their area is device cells).
- Wire resistance is not in the sign-off (see "Extraction"). The source rails of the mirror
  rows are 1 um of Metal1 and Metal2 with a pad to the supply every 10 um, and we have not
  measured what their drop does to the mirror ratios.
- The nmos wide-swing window leaves 61 to 74 mV at the corners and 55.5 mV at one crossing.
  An 8:1 IB range is what limits it.
