"""arraysizer: sizes current-conveyor front ends on IHP SG13G2 and draws them.

  python -m arraysizer build TARGETS [--no-layout]   size the cells, write build/exccii/ and
                                                     build/gds/
  python -m arraysizer postlayout [--extracted NET]  add post-layout predictions to
                                                     build/exccii/sizing.json

A bad input or a missing tool ends with one line on stderr and exit 2.
"""
from __future__ import annotations

import argparse
import json
import os
import shutil
import sys
import tempfile
from pathlib import Path

from .kit.runner import KitError, SimError
from .kit.tables import TableError
from .layout.pdk import KitMissing
from .layout.primitives import LayoutError
from .model.postlayout import ExtractError
from .sizing import exccii
from .views.xschem import XschemError

# The tool's own errors: each is a message for the user. Anything else is a bug and keeps its
# traceback.
TOOL_ERRORS = (exccii.TargetError, KitError, SimError, TableError, KitMissing, LayoutError,
               ExtractError, XschemError)
SIZING = Path("build") / "exccii" / "sizing.json"


class BuildError(RuntimeError):
    """A command can't be carried out."""


def build(targets: Path, root: Path, layout: bool) -> list[Path]:
    """Every output into a scratch folder under build/, then moved into build/ once every
    step has passed; a failure leaves build/ as it was."""
    from .views import xschem
    out = root / "build"
    out.mkdir(parents=True, exist_ok=True)
    scratch = Path(tempfile.mkdtemp(prefix=".scratch-", dir=out))
    try:
        record, cells = exccii.size(targets, root, scratch / "exccii" / "tables")
        made = exccii.write(record, cells, scratch / "exccii")
        made += xschem.write(cells[record["cell"]], scratch / "exccii", exccii.GENERATOR)
        if layout:
            from .layout import exccii as drawing
            made += drawing.write(record, scratch / "gds")
        moved = []
        for path in made + [scratch / "exccii" / "tables"]:
            target = out / path.relative_to(scratch)
            target.parent.mkdir(parents=True, exist_ok=True)
            if path.is_dir() and target.exists():
                shutil.rmtree(target)
            os.replace(path, target)
            moved.append(target)
        return moved
    finally:
        shutil.rmtree(scratch, ignore_errors=True)


def postlayout(extracted: Path, root: Path) -> Path:
    path = root / SIZING
    if not path.is_file():
        raise BuildError(f"no {SIZING}: run the build first")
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


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="arraysizer", description=__doc__,
                                 formatter_class=argparse.RawDescriptionHelpFormatter)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="size the cells, write their views and layouts")
    b.add_argument("targets", type=Path)
    b.add_argument("--no-layout", action="store_true", help="sizing and netlists only")
    pl = sub.add_parser("postlayout", help="add post-layout predictions from the extracted netlist")
    pl.add_argument("--extracted", type=Path, default=Path("build/extracted/exccii.spice"))
    args = ap.parse_args(argv)
    root = Path(".")
    try:
        if args.cmd == "postlayout":
            path = postlayout(args.extracted, root)
            print(f"wrote {path} (post-layout predictions from {args.extracted})")
        else:
            for path in build(args.targets, root, not args.no_layout):
                print(f"wrote {path}")
    except TOOL_ERRORS + (BuildError,) as exc:
        print("arraysizer: " + " ".join(str(exc).split()), file=sys.stderr)
        return 2
    return 0
