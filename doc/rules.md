# Own layout rules

The project checks some rules of "SG13G2 Layout Rules" (Rev. 0.4) with its own scripts, beside
the kit's DRC deck that signoff runs. `make rules` runs each on every layout in build/gds, and
`make test` runs it before signoff. A rule exits 1 on a violation, with one line each, and 2
when it can't check (a missing or garbled file, no top cell, another database unit, or
nothing of what it checks). A clean layout gives one summary line.

## Wide-metal spacing

rules/wide_spacing.py checks the space beside a wide line over a long parallel run.

| rule | layers | space (um) | line wider than (um) | run longer than (um) |
|---|---|---|---|---|
| M1.e | Metal1 | 0.22 | 0.3 | 1 |
| M1.f | Metal1 | 0.6 | 10 | 10 |
| Mn.e | Metal2 to Metal5 | 0.24 | 0.39 | 1 |
| Mn.f | Metal2 to Metal5 | 0.6 | 10 | 10 |
| TM2.bR | TopMetal2, not within IND | 5 | 5 | 50 |

- The values are those of the rules document (sections 5.16, 5.17 and 5.25) and of the kit's
  deck, and a test holds the script's values to the deck's.
- Wide parts are found by shrinking and regrowing the metal by half the width, as the kit's
  deck does. The space is measured with projection metrics and without shielding.
- tests/test_wide_spacing.py puts each rule on both sides of each limit: the space 5 nm under
  and at it, the width at the threshold and 5 nm over, the run at the threshold and 5 nm past.
  A missing file, a garbled one and a layout with no top cell fail.
- Second opinion: a 0.5 um and a 0.2 um Metal2 line, 5 um long and 0.22 um apart, is flagged
  by the script and, as M2.e, by the kit's deck (`klayout -b -r` on the kit's main deck, run
  by the test).
- On the three built layouts, exccii and its one-X variants, the script finds no violation.

### What the kit's deck misses

The kit's deck measures with shielding, so the metal edge on a wide part's own edge shields
that part. Two wide lines facing each other then go unflagged: two 0.5 um Metal2 lines,
0.22 um apart over 5 um, give no item in the kit's report (the main deck, run by hand), and
our script flags them. The kit's deck is not ours to change, so the case stands here.

## Guard rings

rules/guard_rings.py holds the architecture's guard ring around each HBT group. Every HBT lies
inside a closed p+ ring tied to VSS. One ring may hold a whole group.

| item | what the script takes |
|---|---|
| HBT | each TRANS (26/0) shape of the flattened layout, with the pSD (14/0) that touches it as its frame |
| p+ ring | a merged piece of Activ (1/0) in pSD, outside NWell (31/0), with a Cont (6/0) under Metal1 (8/0) on it |
| closed | the piece has a hole that holds the frame's bounding box |
| net | the Metal1 on the ring's Conts, and what joins it through Via1 to TopVia2 up to TopMetal2 |
| tied to VSS | a text VSS on a label layer (purpose 25 of Metal1 to TopMetal2, 8/25 to 134/25) on that net |

One line per HBT that fails, naming its TRANS box and frame, with one of these results.

| result | when |
|---|---|
| ring not tied to VSS | closed rings hold the HBT and none is on VSS. The line names the labels of the first |
| ring open | no closed ring, but a contacted p+ piece's bounding box holds the frame |
| no ring | neither |

- TRANS marks the kit's npn13G2, npn13G2L and npn13G2V alike. We check all of them.
- The npn13G2 PCell draws its own frame of Activ in pSD, with no Cont. It is no ring.
- An HBT passes when any closed ring that holds it is tied, so a ring inside a larger one
  counts.
- We trace the net by Region connectivity on the flattened layout, not by LayoutToNetlist. A
  label in any cell names the net it lies on. Texts must read VSS exactly.
- A ring broken in two places falls into pieces whose boxes each miss the frame. Its HBT reads
  as no ring rather than ring open.
- A pSD drawn over both a ring and its HBT makes the frame as large as that pSD, and the HBT
  reads as no ring. The generator draws the ring's pSD as a frame of its own.
- tests/test_guard_rings.py draws the kit's npn13G2 (and the generator's HBT pair) with rings
  that are closed, open on one side, open by a 5 nm gap, closed with no label, on VDD, tied
  through a via stack to a VSS label on Metal3 (and with that label on Metal3 beside the stack),
  in NWell, beside the HBT and around two HBTs, and an HBT with only its own frame. A missing file, a garbled one, a layout with no
  top cell and one with no TRANS fail.
- Second opinion: the kit's DRC deck has no ring rule. Its LVS deck connects every ptap to
  PWell, which makes the substrate one net, so extraction sees no missing ring while any other
  tie is left (read in the deck's connections, not run). The unit cases carry the rule.
- On the three built layouts, exccii and its one-X variants, the script finds no violation.

## Latch-up

rules/latchup.py checks LU.b of section 7.2 on every part of an N+ area, not only on some
part of it.

| rule | checked | to | max. space (um) |
|---|---|---|---|
| LU.b | every part of N+ Activ in PWell | a substrate tie | 20 |

- N+ Activ in PWell is Activ (1/0) not under pSD (14/0) or nSD block (7/21), outside NWell
  (31/0) and PWell block (46/21), as the kit's deck takes it (its nact_fet). The kit's PWell
  also leaves out a 1 nm frame along DigiSub edges. We do not.
- A substrate tie is a merged piece of Activ in pSD outside NWell and PWell block with a Cont on
  it. The kit's deck takes such Activ with no Cont as a tie too.
- The limit is pdk.LATCHUP_TIE_REACH_UM, which a test holds to the kit's rule file.
- We grow the ties by 20 um and flag every N+ piece that leaves some of itself bare. The grow is
  a Minkowski sum with a 256-sided polygon whose corners lie on the 20 um circle, rounded
  inwards. A straight edge grows by exactly 20 um. At a corner the grow falls short of the
  circle by at most 3 nm, so a point that close inside the limit may be flagged, never the
  other way.
- Each line gives the N+ piece, its bare part and the distance of its farthest point from a tie,
  found by halving to 1 nm with the same grow.
- tests/test_latchup.py puts the far edge of an N+ area at 20 um less 5 nm and more 5 nm from a
  tie, in x and in y. A corner at 19.99 and 20.01 um along the diagonal checks the round grow.
  A single octagon grow of 20 um (KLayout's size mode 2) passes the 20.01 um corner, which we
  tried by hand. A missing file, a garbled one, a layout with no top cell and one with no N+
  Activ in PWell fail.
- Second opinion: an nmosHV whose Activ lies 37.9 um from the nearest tie (the ring around
  another nmosHV) is flagged by the script and, as LU.b, by the kit's deck (`klayout -b -r` on
  the kit's main deck, run by the test).
- On the three built layouts, exccii and its one-X variants, the script finds no violation.

### What the kit's deck misses

The kit's deck grows the ties by 0.5 um forty times with octagon corners and flags an N+ polygon
only when no part of it touches the grown ties. In the second opinion's layout it passes two
cases that our script flags.

- A 30 um strip of N+ Activ whose one end lies 0.78 um from the ring. Its far part lies 30.78 um
  from the ring.
- A lone npn13G2. Its collector's N+ Activ lies 69.06 um from the nearest tie with a Cont, and
  the kit's deck takes the PCell's own frame, which has no Cont, as the tie.

## Faults

The guard_ring_deleted fault (signoff/exccii.toml) patches the layout generator so that the
conveyor's input stack, Q1, Q2 and Q3 with MC1, loses its substrate ring. `make layouts` draws
the patched cells, and rules/guard_rings.py must fail on exccii.gds with "no ring". It does, on
each of the three npn13G2, in the signoff run of commit 0d28ed2 (doc/exccii_notes.md).

A layout with no HBT at all makes rules/guard_rings.py exit 2 (nothing to check). Every layout
that the build draws today holds HBTs.
