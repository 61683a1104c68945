# Own layout rules

The project checks some rules of "SG13G2 Layout Rules" (Rev. 0.4) with its own scripts, beside
the kit's DRC deck that signoff runs. `make rules` runs each on every layout in build/gds, and
`make test` runs it before signoff. A rule exits 1 on a violation, with one line each, and 2
when it can't check (a missing or garbled file, no top cell, another database unit, or no
shape on any layer it checks).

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
- On build/gds/exccii.gds the script finds no violation.

### What the kit's deck misses

The kit's deck measures with shielding, so the metal edge on a wide part's own edge shields
that part. Two wide lines facing each other then go unflagged: two 0.5 um Metal2 lines,
0.22 um apart over 5 um, give no item in the kit's report (the main deck, run by hand), and
our script flags them. The kit's deck is not ours to change, so the case stands here.

## Not written yet

The guard-ring rule with its guard_ring_deleted fault, and the latch-up rule (LU.b), stand in
signoff/pending.
