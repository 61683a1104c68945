# Layout primitives

The primitives draw the conveyor's mirrors and HBT groups and the amplifier's matched resistors
and MIM capacitors from the kit's PCells in SG13_dev (architecture section 4.1). The conveyor's
generator, arraysizer/layout/exccii.py, builds its rows from the first three. Each primitive has
unit tests and a sample in tests/cases, and every sample passes the kit's KLayout deck.

## Mirror row

`mirror_row(layout, name, kind, finger_w_um, l_um, mains, reference, gate, source, cascodes)` in
arraysizer/layout/mirror.py draws a cascoded mirror in one row.

- The main devices share one finger width, length, gate net and source net. A device of even ng is
  split into units of two fingers (S D S), and neighbouring units share their source strips, so
  the row is one run of diffusion with a gap only beside an odd unit's drain.
- The units stand in common centroid. The left half spreads each device by its remaining share,
  the right half is its mirror image, and the odd units sit in the middle with the reference
  first. A device of odd ng (MB0, MRV and MRP have three fingers) stays one unit.
- A dummy finger stands at each end, its gate, both strips and its body on the source net. LVS
  drops it as a shorted dummy. The margins bench leaves such dummies out of its least Vds - Vdsat.
- The source strips run down into a rail of Metal1 and Metal2, 1 um high, with a pad every 10 um
  of it on a supply. Each device's drain strips join on a Metal2 line of its own across the row,
  0.3 um high at a 0.6 um pitch. The gates join on one Metal1 rail above the row.
- The cascodes stand above the mains, 0.85 um Activ to Activ, in the order of their mains'
  centroids, so that the reference's cascode sits in the middle.
- One ThickGateOx box covers the row, with NWell and pSD for pmos, so that no gap between two
  devices leaves a notch.

A block returns pads, the places where the router may drop a via stack to Metal3: each drain
line, the gate rail and the source rail, and the cascodes' bars and gates.

`mos_block(layout, name, kind, w_um, l_um, ng, nets)` draws one kit MOS with Metal2 bars over its
source and drain strips and pads on its three terminals. It serves the cascodes and the devices
that belong to no mirror.

## HBT group

`hbt_group(layout, nxs, cascodes)` in arraysizer/layout/hbt.py places npn13G2 side by side
in one substrate ring tied to VSS, with their collector cascodes beside them. An nmos cascode
shares the ring, 0.9 um beyond the npn13G2's pSD frame (npnG2.d keeps 1.21 um from TRANS to
unrelated Activ). The pmos cascodes stand in one NWell ring of their own, 1 um beyond it.
`hbt_pair(layout, nx_a, nx_b, cascode=...)` is the same for two npn13G2 (or one) and one cascode.

In the conveyor the input stack Q1, Q2 and Q3 stands with MC1 in one ring, and the followers Q41
and Q42 with their folded cascodes MFC1 and MFC2 in an NWell ring beside theirs.

## rppd array

`rppd_array(layout, resistors, legs, w_um, l_um, pattern="ABBA", columns=None, dummy_net="VSS",
dummy_l_um=None)` in arraysizer/layout/rppd_array.py.

Every leg is one kit rppd of the same width and body length. The legs of two or more resistors are
placed in rows in common centroid, with a dummy leg at each end of every row and a dummy row above
and below. Each resistor's legs are joined in series, head to head, so that it has two ends.

- ABBA alternates the names and their mirror in a row (ABCCBA for three). With an odd number of
  legs of each resistor in a row, the next row is mirrored.
- ABAB repeats the names, and each row is turned by one name (ABAB over BABA).
- Legs are 0.18 um apart (Gat.b). At that spacing the neighbours' pSD, SalBlock and EXTBlock
  overlap and merge, as in the kit's own bent rppd ("SG13G2 Layout Rules", sections 5.10, 5.12,
  5.13 and 6.3).
- The series links run in channels between the rows. A head sends a Metal1 stub into the channel
  and Metal2 tracks run across. On legs of 0.8 um or more the two heads facing each other across a
  channel send their stubs at the left and right, so any order of tracks fits. A leg that continues
  straight into the same column of the next row is joined by Metal1 alone.
- An odd count per row climbs the array, with one end in the lowest channel and one in the top
  channel. An even count has both ends in the lowest channel.
- The dummies' heads are joined by Metal1 along the outer columns and the dummy rows, and labelled
  dummy_net.
- A dummy row's legs have 2 um bodies. They give the outer rows' heads the same neighbours as the
  inner rows' heads, and a full-length dummy row would add two leg lengths to the height.

| parameter | meaning | limit |
|---|---|---|
| resistors | names, A, B, ... of the pattern | two or more, no repeat |
| legs | legs of each resistor | 1 to 64 |
| w_um, l_um | leg width and body length | 0.5 um or more (Rppd.a, Rppd.e), on the 5 nm grid |
| pattern | ABBA or ABAB | |
| columns | legs in a row, dummies left out | the number of resistors times a divisor of legs; by default the squarest box |
| dummy_net | net of the dummies | not a resistor's name |
| dummy_l_um | body of a dummy row's legs | 2 um, or l_um if shorter |

| pin | layer | where |
|---|---|---|
| NAME.a, NAME.b | Metal2 | a track from the end's head to the array's left or right edge |
| dummy_net | Metal1 | the outer columns and the dummy rows' heads |

Legs under 0.8 um take one stub per column, and the tracks must then keep one order. Some
arrangements of such legs have none, and the function refuses them and names the case. A sweep of
2 and 3 resistors, 1 to 8 legs and every row length drew all 252 arrangements of 0.8 and 2 um legs
and refused 68 of the 160 arrangements of 0.5 and 0.6 um legs.

### Footprint of R1 and R3

R1 and R3 share one array of 8 + 8 legs of 6.05 x 51.35 um (R3's legs), ABBA. Both row counts
below pass the kit's deck.

| part | 8 columns, 2 rows (um2) | 16 columns, 1 row (um2) |
|---|---|---|
| body | 4,970.7 | 4,970.7 |
| heads | 118.1 | 118.1 |
| dummy legs | 1,272.2 | 636.1 |
| dummy rows | 389.6 | 701.3 |
| spacing and channels | 561.1 | 381.7 |
| footprint | 62.52 x 116.95 um = 7,311.7 | 112.36 x 60.59 um = 6,807.9 |

The footprint is 1.47 times the body in two rows and 1.37 times in one. The default picks one row
of 16, whose box is nearer a square. The channels are 2.15 um high in two rows and 1.15 um in one.

The routing is not the same for the two resistors. In ABBA the outer legs hop farther, so R1's
series links carry 12.5 um more Metal2 than R3's (70.0 against 57.5 um in two rows, 95.5 against
83.0 um in one). The tool has to take that from extraction.

## cmim array

`cmim_array(layout, rows, columns, w_um, l_um, dummies=True, dummy_net="VSS")` in
arraysizer/layout/cmim.py.

The units are kit cmim of w x l um of MIM, in parallel. In SG13G2 the MIM lies between Metal5, the
bottom plate, and TopMetal1, the top plate, reached through Vmim ("SG13G2 Layout Rules",
section 6.11).

- One TopMetal1 plate over all units joins the top plates, and one Metal5 plate under them joins the
  bottom plates.
- A ring of dummy units surrounds the array. Their TopMetal1 and Metal5 form two rings, tied by
  TopVia1 in the gaps of the lower and upper dummy rows and labelled dummy_net.
- Every unit is 1.8 um from its neighbours. That is MIM.c on both sides and Mn.f between the
  array's and the dummies' Metal5, and it also keeps TM1.b between their TopMetal1.
- A unit is at least 1.64 um on a side, for TM1.a on a dummy's TopMetal1, although MIM.a allows
  1.14 um. One unit stays within MIM.g (5,625 um2), and the array with its dummies within MIM.gR
  (174,800 um2 a chip).

| pin | layer | note |
|---|---|---|
| top | TopMetal1 | reach it from TopMetal2 through TopVia2 |
| bottom | Metal5 | reach it from Metal4 through Via4 in the gaps between units |
| dummy_net | TopMetal1 | the ring's four sides |

The capacitance that the tool reports is that of the kit's cap_cmim model, 1.5 fF/um2 of area and
0.04 fF/um of perimeter for each unit, with the area term 0.9 and 1.1 times at cap_bcs and cap_wcs.
The dummies do not count.

| 2 x 2 units of 5 x 5 um with dummies | value |
|---|---|
| footprint | 26.6 x 26.6 um = 707.56 um2 |
| capacitor | 100 um2 |
| dummy units | 300 um2 |
| spacing | 307.56 um2 |
| capacitance at cap_typ | 4 x (37.5 + 0.8) fF = 153.2 fF |

The plates have no slits. The layout rules ask for slits in metal wider than 30 um, except on MIM
(Slt.c and Slt.e1), and outside the MIM the plates are only the 1.8 um gaps. The kit's deck does
not check Slt.c.

## Checks

The MOS and HBT primitives are held by tests/test_mirror.py and tests/test_primitives.py. The
latter writes every sample of tests/cases/primitive_samples.py (the mirror rows and the HBT groups
with their cascodes among them) into one layout and runs the kit's deck on it once, which must
report no item.

The passives' checks are these.

| check | result |
|---|---|
| unit tests | 63 passed in 30 to 36 s, the kit's DRC of every sample included |
| the kit's deck on the 10 samples | no item in any report |
| the kit's maximal deck on the lvs, narrow, 3-resistor and plain cmim samples | no item |
| both decks on a sweep of 10 more arrays and 5 cmim arrays | no item |
| signoff lvs and drc on lvs_rppd and lvs_cmim | pass |

We ran the tests and the decks as

    .venv/bin/python -m pytest -q tests/test_passives.py
    python3 tests/cases/passive_samples.py /tmp/passives/s
    klayout -b -r $PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/ihp-sg13g2.drc \
        -rd input=IN.gds -rd report=R.lyrdb -rd log=L.log -rd threads=1

and the maximal deck the same way with rule_decks/sg13g2_maximal.drc. The unit test runs the kit's
deck on every sample, two at a time, and fails on any item, a missing klayout, report or log, or a
run that did not finish. The maximal deck checks MIM.b, MIM.e, Rppd.a to Rppd.e, Sal.a to Sal.e
and EXTB.a to EXTB.c, which the default deck leaves out.

### LVS

We wrote a scratch configuration outside the project with kind analog, kit ihp-sg13g2, three
corners and one [[cell]] for each lvs sample, and ran `signoff run /tmp/passives/scratch.toml
--only drc,lvs -v` from the project's root.

- lvs_rppd is RA and RB, 4 legs each of 2 x 10 um, ABBA in two rows, in a substrate ring tied to
  the dummies. Magic extracts 24 rppd. The 8 legs match, and the 16 dummies have all three terminals
  on VSS, so signoff drops them as shorted dummies.
- The schematic may give each resistor as 4 rppd lines in series or as one line of l = 40u. Both
  match, because signoff merges series resistors before it compares sizes.
- A schematic that also lists the dummies (XD VSS VSS VSS rppd ...) matches too.
- Sizes are compared after merging. One line of l = 42u (5 % long) fails, as do w = 3u and RA and
  RB crossed between the pins.
- lvs_cmim is 2 x 2 units of 5 x 5 um with dummies. The 12 dummies are dropped, the 4 units merge
  in parallel, and `XC1 top bottom cap_cmim w=5u l=5u m=4` matches. Every port needs a label in the
  top cell, so the sample labels VSS on the dummy ring there.
