# arraysizer

arraysizer sizes current-conveyor front ends on IHP SG13G2 and draws them.
It turns the conveyor and amplifier equations into device sizes, writes the schematic
netlist and the layout, and hands both to `signoff`.

Chip 1 is a current-mode instrumentation amplifier of three EXCCII conveyors (npn13G2
translinear input, sg13_hv mirrors on 3.3 V, cascoded HBTs); then a track-and-hold;
then two retargets. Release 1 is the EXCCII conveyor cell, `exccii`, with its one-X
variants `exccii_zplus` and `exccii_zminus` for the amplifier (doc/exccii_notes.md).

## Set-up and use

On a fresh machine, from the project's root:

    bash .ci/run        # makes .venv with the pip packages, then runs `make test`

Or by hand, with a Python 3.11 venv in .venv holding the packages of pyproject.toml
(numpy, scipy, klayout, pytest):

    make                # builds every view from source: build/exccii/sizing.json, the
                        # netlists build/exccii/exccii*.spice, build/gds/exccii.gds
    make test           # the unit tests, then `signoff run` for every block

`make views` sizes the cells again and copies the netlists and xschem views over the
committed ones in cells/; extraction checks the layout against cells/exccii.spice, so a
changed design takes `make views` before `make`. `make datasheet` writes
doc/exccii.md from the last signoff run; `make check-tool` runs the equations' cross-check.

## Tools the project needs

- `signoff`, the project's sign-off: DRC, LVS, extraction, the benches at every
  corner on the extracted netlist. Only a last line `SIGNOFF PASS` is signed off.
  `SIGNOFF OPEN` means every failing item is a row of signoff/pending.
- ngspice, KLayout, Magic, Netgen and xschem, as installed; the IHP SG13G2 kit under
  $PDK_ROOT/ihp-sg13g2.
- Python 3.11 with numpy, scipy, klayout and pytest (pyproject.toml).

## Layout of the repository

    arraysizer/   kit/ (ngspice runner, device tables), model/ (equations),
                  sizing/ (topology, sizes, predictions), layout/ (klayout.db generators),
                  bench/ (post-script library), views/ (xschem views, datasheet), cli.py
    targets/      chip1.toml: IB range, Rx target, Y bias; names the locked limits
    cells/        generated schematic netlists (the header names the generator)
    benches/      ngspice decks and their post scripts
    signoff/      <block>.toml, the locked limits, pending
    tests/        unit tests; cases/ (own inputs); fixtures/; faults/
    doc/          design review table, datasheets, block notes

## Unmet figures

signoff/pending lists every row, cell and fault of the specification that is not built
or not met yet. CI prints it.
