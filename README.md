# arraysizer

arraysizer sizes current-conveyor front ends on IHP SG13G2 and draws them. It turns the
conveyor and amplifier equations into device sizes, writes the schematic netlist and the
layout, and hands both to `signoff`.

Chip 1 is a current-mode instrumentation amplifier of three EXCCII conveyors (npn13G2
translinear input, sg13_hv mirrors on 3.3 V, cascoded HBTs), then a track-and-hold, then two
retargets. Release 1 is the EXCCII conveyor cell, `exccii`, with its one-X variants
`exccii_zplus` and `exccii_zminus` for the amplifier (doc/exccii_notes.md). Release 2, the
amplifier `cmia`, is sized and signed off at schematic level so far (doc/cmia.md); its layout
is still to come.

## Set-up

On a fresh machine, from the project's root:

    bash .ci/run        # checks the tools and the kit, makes .venv, runs `make test`

By hand, make a Python 3.11 venv in .venv with the packages of pyproject.toml (numpy,
scipy, klayout, matplotlib, psutil, and pytest for the tests):

    python3.11 -m venv .venv
    .venv/bin/pip install ".[test]"   # builds in .install/, never in build/

The kit must lie under $PDK_ROOT/ihp-sg13g2.

## Use

    make                # builds every view from source: build/exccii/sizing.json, the
                        # netlists build/exccii/exccii*.spice, the layouts build/gds/exccii*.gds,
                        # build/cmia/sizing.json and build/cmia/cmia.spice
    make test           # the unit tests, the tool's cross-check, then `signoff run` for
                        # every block

The tool itself:

    python -m arraysizer build targets/chip1.toml [--no-layout]
    python -m arraysizer postlayout [--extracted build/extracted/exccii.spice]
    python -m arraysizer netlist
    python -m arraysizer layout

`build` sizes the cells and writes build/exccii/, build/cmia/ and build/gds/. The amplifier
is sized only when the targets file has a [cmia] table. Every check that the targets file
alone decides (unknown tables and keys, types, ranges, the corners and the supply row) runs
before the first simulation. It writes a new tree beside build/ (.build-PID-*), which takes
build/'s place in one rename once every step has passed. The older build goes whole, with
signoff's folders in it, since they judged the older build. A failed build keeps its tree as
build/failed (the last failure only), which the error names. Ctrl-C removes the new tree and
leaves build/ as it was. Each output folder gets a stamp.json (the targets file and its hash,
the commit, the options). `postlayout`, `netlist`, `layout`, the benches' post scripts and the
datasheet writer refuse records of two builds, naming both, and the datasheet writer also
refuses a build other than the one noted before the signoff run.

`make` runs the build again only when a targets file, a limits file, a committed netlist, a
generator or a kit model changed. With nothing changed it took 0.03 s, against 135 s for the
build (both measured on this machine with `taskset -c 2-7 make`, one run each).

`postlayout` adds the post-layout predictions from `signoff extract` to build/exccii/sizing.json. A bad input
ends with one line on stderr and exit 2. The ngspice runs take 2 cores, or
ARRAYSIZER_WORKERS of them. A run whose operating point fails is run once more with gmin at
1e-15 S. Its first log stays as run_first.log. A replica deck of the conveyor needed this at
slow_hot with ib_max_ua = 60. `netlist` writes build/cmia/cmia.spice again from the two sizing
records, with no simulation. `layout` draws build/gds/ again from the conveyor netlists in
build/exccii/, also with no simulation.

Other targets:

- `make views` sizes the cells again and copies the netlists and xschem views over the
  committed ones in cells/. Extraction checks the layout against cells/exccii.spice, so a
  changed design takes `make views` before `make`.
- `make datasheet` writes doc/exccii.md from the last `make signoff` run. The test run
  writes its own copy to build/datasheet/.
- `make cmia-views` runs `netlist` and copies the amplifier's netlist into cells/ (the build
  of the cascode_removed and rppd_leg_long faults).
- `make layouts` runs `layout` (the build of the guard_ring_deleted fault).
- `make check-tool` runs the equations' cross-check.
- `make rules` runs the project's own layout rules (rules/) on every layout in build/gds.
  `make test` runs it before signoff. doc/rules.md describes them.

`bash .ci/run` on a clean clone, held to 2 cores while other runs used the other six, took
52 min 35 s at commit 564ecc3, of which `make test` is all but the installs. It was
36 min 26 s at commit cd78a20: with the offset's replicas each amplifier bench runs about
45 % longer (the op bench at tt 7.3 s against 10.8 s, one core each). The vce bench's
supply outage run, added since, took 77 to 94 s a corner on one core (cross_cold and
fast_cold, outside CI). The verdict of each block is the last line that its
`signoff run signoff/<block>.toml` prints in the output of `make test`, and the verdict of
build/signoff/<block>/report.json. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means
every failing item is a row of signoff/pending.

## Tools the project needs

- `signoff`, the project's sign-off: DRC, LVS, extraction, the benches at every corner on the
  extracted netlist.
- ngspice, KLayout, Magic, Netgen and xschem, as installed, and git and make.
- Python 3.11 with the packages above.

## Layout of the repository

    arraysizer/   kit/ (ngspice runner, device tables), model/ (equations),
                  sizing/ (topology, solver, predictions), layout/ (klayout.db generators),
                  bench/ (post scripts, margins bench), views/ (xschem views, datasheet), cli.py
    targets/      chip1.toml: the conveyor's IB range, Rx target and Y bias, the amplifier's
                  gain, bandwidth, supply and full scale; names the locked limits
    cells/        generated schematic netlists (the header names the generator)
    benches/      ngspice decks and their scripts
    signoff/      <block>.toml, the locked limits, pending
    tests/        unit tests; cases/ (own inputs); fixtures/; faults/
    doc/          design review table, datasheets, block notes, attempts/ (attempt records)

## Unmet figures

signoff/pending lists every row, cell and fault of the specification that is not built or
not met yet. CI prints it.
