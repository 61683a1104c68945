"""arraysizer: sizes current-conveyor front ends on IHP SG13G2 and draws them.

  python -m arraysizer build TARGETS [--no-layout]   size the cells, write build/exccii/,
                                                     build/cmia/ and build/gds/
  python -m arraysizer postlayout [--extracted NET]  add post-layout predictions to
                                                     build/exccii/sizing.json
  python -m arraysizer netlist                       rewrite build/cmia/cmia.spice from the
                                                     sizing records, with no simulation
  python -m arraysizer layout                        redraw build/gds/ from the conveyor
                                                     netlists in build/exccii/

A bad input or a missing tool ends with one line on stderr and exit 2.
"""
from __future__ import annotations

import argparse
import ctypes
import json
import os
import secrets
import shutil
import sys
from pathlib import Path

from .kit.runner import KitError, SimError
from .kit.tables import TableError
from .layout.pdk import KitMissing
from .layout.primitives import LayoutError
from .model.offset import OffsetError
from .model.postlayout import ExtractError
from .sizing import cmia, exccii
from .stamps import STAMP, StampError, build_stamp, check_stamps, write_stamp
from .views.xschem import XschemError

# The tool's own errors: each is a message for the user. Anything else is a bug and keeps its
# traceback.
TOOL_ERRORS = (exccii.TargetError, KitError, SimError, TableError, KitMissing, LayoutError,
               ExtractError, XschemError, StampError, OffsetError)
SIZING = Path("build") / "exccii" / "sizing.json"
CMIA_SIZING = Path("build") / "cmia" / "sizing.json"
FAILED = "failed"  # under build/: the last failed build's tree
TREE_PREFIX = ".build-"  # a build's new tree, beside build/
AT_FDCWD = -100
RENAME_EXCHANGE = 2


class BuildError(RuntimeError):
    """A command can't be carried out."""


def build(targets: Path, root: Path, layout: bool) -> list[Path]:
    """Every output into a new tree beside build/, which then takes build/'s place in one
    rename once every step has passed. A failure leaves build/ as it was. The failed run's
    tree, when it holds anything, becomes build/failed (the last failure only), which the
    error then names."""
    out = root / "build"
    _remove_dead_trees(root)
    # mkdir rather than mkdtemp: build/ keeps the umask's modes, not 0700
    tree = root / f"{TREE_PREFIX}{os.getpid()}-{secrets.token_hex(4)}"
    tree.mkdir()
    try:
        made = _build_into(targets, root, layout, tree)
    except KeyboardInterrupt:
        shutil.rmtree(tree, ignore_errors=True)
        raise
    except Exception as exc:
        if not any(tree.iterdir()):
            shutil.rmtree(tree, ignore_errors=True)
            raise
        out.mkdir(parents=True, exist_ok=True)
        kept = out / FAILED
        shutil.rmtree(kept, ignore_errors=True)
        os.replace(tree, kept)
        exc.args = tuple(a.replace(str(tree), str(kept)) if isinstance(a, str) else a
                         for a in exc.args)
        raise
    _replace_tree(tree, out)
    shutil.rmtree(tree, ignore_errors=True)  # now the older build
    return [out / path.relative_to(tree) for path in made]


def _replace_tree(tree: Path, out: Path) -> None:
    """tree becomes out and out becomes tree, in one step where the file system can swap two
    folders (renameat2 with RENAME_EXCHANGE), else in two renames that leave no mixed tree."""
    if not out.exists():
        os.rename(tree, out)
        return
    libc = ctypes.CDLL(None, use_errno=True)
    swap = getattr(libc, "renameat2", None)
    if swap is not None and swap(AT_FDCWD, os.fsencode(tree), AT_FDCWD, os.fsencode(out),
                                 RENAME_EXCHANGE) == 0:
        return
    older = tree.with_name(tree.name + "-older")
    os.rename(out, older)
    os.rename(tree, out)
    os.rename(older, tree)


def _remove_dead_trees(root: Path) -> None:
    """Trees of builds whose process is gone: a build killed outright leaves its tree."""
    for tree in root.glob(f"{TREE_PREFIX}*"):
        pid = tree.name[len(TREE_PREFIX):].split("-")[0]
        if pid.isdigit() and not Path(f"/proc/{pid}").exists():
            shutil.rmtree(tree, ignore_errors=True)


def _build_into(targets: Path, root: Path, layout: bool, tree: Path) -> list[Path]:
    from .views import xschem
    # every check that needs no simulation, before the first ngspice run
    data, *_ = exccii.check_targets(targets, root)
    amplifier = "cmia" in data
    if amplifier:
        cmia.check_targets(targets, root)
    record, cells = exccii.size(targets, root, tree / "exccii" / "tables")
    made = exccii.write(record, cells, tree / "exccii")
    made += xschem.write(cells[record["cell"]], tree / "exccii", exccii.GENERATOR)
    made.append(tree / "exccii" / "tables")
    if amplifier:
        amp_record, amp = cmia.size(targets, root, tree / "cmia" / "tables", cells, record)
        made += cmia.write(amp_record, amp, cells, record, tree / "cmia")
        made += xschem.write(amp, tree / "cmia", cmia.GENERATOR,
                             subcells={name: cells[name] for name in cmia.subcells(amp)})
        made.append(tree / "cmia" / "tables")
    if layout:
        from .layout import exccii as drawing
        made += drawing.write(cells, tree / "gds")
    stamp = build_stamp(targets, root, layout)
    made += [write_stamp(tree / folder, stamp) for folder in sorted({p.relative_to(tree).parts[0]
                                                                    for p in made})]
    return made


def postlayout(extracted: Path, root: Path) -> Path:
    path = root / SIZING
    if not path.is_file():
        raise BuildError(f"no {SIZING}: run the build first")
    check_stamps(root, ("exccii", "gds"))
    gds_stamp = root / "build" / "gds" / STAMP
    if (root / extracted).is_file() and (root / extracted).stat().st_mtime < gds_stamp.stat().st_mtime:
        raise BuildError(f"{extracted} is older than build/gds: run signoff extract again")
    try:
        record = json.loads(path.read_text())
        exccii.add_post_layout(record, extracted)
    except json.JSONDecodeError as exc:
        raise BuildError(f"{SIZING}: not valid JSON ({exc}): run the build again") from exc
    except KeyError as exc:
        raise BuildError(f"{SIZING}: no {exc.args[0]}: run the build again") from exc
    partial = path.with_suffix(".json.partial")
    partial.write_text(json.dumps(record, indent=1) + "\n")
    os.replace(partial, path)
    return path


def netlist(root: Path) -> Path:
    """build/cmia/cmia.spice again from build/exccii/ and build/cmia/sizing.json."""
    from .sizing.amplifier import build as amplifier
    from .netlist import read_subckt
    check_stamps(root, ("exccii", "cmia"))
    try:
        conveyor_record = json.loads((root / SIZING).read_text())
        record = json.loads((root / CMIA_SIZING).read_text())
        cells = {}
        for name in sorted({d["cell"] for d in record["devices"] if "cell" in d}):
            text = (root / SIZING.parent / f"{name}.spice").read_text()
            cells[name] = read_subckt(text, name)
        cell = amplifier(record["resistors"], record["ptat_ratio"], record["cell"],
                         record["vref_buffer"]["source_units"],
                         tuple(record["base_mirror"]["units"]))
    except FileNotFoundError as exc:
        raise BuildError(f"no {exc.filename}: run the build first") from exc
    except json.JSONDecodeError as exc:
        raise BuildError(f"a sizing record is not valid JSON ({exc}): run the build again") from exc
    except (KeyError, ValueError) as exc:
        raise BuildError(f"the sizing records don't make the cell ({exc}): run the build "
                         f"again") from exc
    path = root / CMIA_SIZING.parent / f"{cell.name}.spice"
    path.write_text(cmia.spice_view(cell, record, cells, conveyor_record))
    return path


def layout(root: Path) -> list[Path]:
    """build/gds/ again from build/exccii/: the conveyor and its variants, with no simulation."""
    from .layout import exccii as drawing
    from .netlist import read_subckt
    stamp = check_stamps(root, ("exccii",))
    try:
        record = json.loads((root / SIZING).read_text())
        cells = {name: read_subckt((root / SIZING.parent / f"{name}.spice").read_text(), name)
                 for name in record["variants"]}
    except FileNotFoundError as exc:
        raise BuildError(f"no {exc.filename}: run the build first") from exc
    except json.JSONDecodeError as exc:
        raise BuildError(f"{SIZING}: not valid JSON ({exc}): run the build again") from exc
    except (KeyError, ValueError) as exc:
        raise BuildError(f"the conveyor's records don't make its cells ({exc}): run the build again") from exc
    written = drawing.write(cells, root / "build" / "gds")
    return written + [write_stamp(root / "build" / "gds", stamp)]


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="arraysizer", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="size the cells, write their views and layouts")
    b.add_argument("targets", type=Path)
    b.add_argument("--no-layout", action="store_true", help="sizing and netlists only")
    pl = sub.add_parser("postlayout", help="add post-layout predictions from the extracted netlist")
    pl.add_argument("--extracted", type=Path, default=Path("build/extracted/exccii.spice"))
    sub.add_parser("netlist", help="rewrite the amplifier's netlist from the sizing records")
    sub.add_parser("layout", help="redraw the conveyor layouts from the built netlists")
    args = ap.parse_args(argv)
    root = Path(".")
    try:
        if args.cmd == "netlist":
            print(f"wrote {netlist(root)}")
        elif args.cmd == "layout":
            for path in layout(root):
                print(f"wrote {path}")
        elif args.cmd == "postlayout":
            path = postlayout(args.extracted, root)
            print(f"wrote {path} (post-layout predictions from {args.extracted})")
        else:
            for path in build(args.targets, root, not args.no_layout):
                print(f"wrote {path}")
    except TOOL_ERRORS + (BuildError,) as exc:
        print("arraysizer: " + " ".join(str(exc).split()), file=sys.stderr)
        return 2
    except KeyboardInterrupt:
        print("arraysizer: interrupted; build/ is as it was", file=sys.stderr)
        return 130
    return 0
