"""Command line: python -m arraysizer build TARGETS [--no-layout]."""
from __future__ import annotations

import argparse
import sys
from pathlib import Path

from .sizing import exccii


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog="arraysizer", description=__doc__)
    sub = ap.add_subparsers(dest="cmd", required=True)
    b = sub.add_parser("build", help="size the cells, write their views and layouts")
    b.add_argument("targets", type=Path)
    b.add_argument("--no-layout", action="store_true", help="sizing and netlists only")
    pl = sub.add_parser("postlayout", help="add post-layout predictions from the extracted netlist")
    pl.add_argument("--extracted", type=Path, default=Path("build/extracted/exccii.spice"))
    args = ap.parse_args(argv)
    root = Path(".")
    if args.cmd == "postlayout":
        import json
        from .model.postlayout import ExtractError
        path = root / "build" / "exccii" / "sizing.json"
        if not path.is_file():
            print(f"arraysizer: no {path}: run the build first", file=sys.stderr)
            return 2
        record = json.loads(path.read_text())
        try:
            exccii.add_post_layout(record, args.extracted)
        except ExtractError as exc:
            print(f"arraysizer: {exc}", file=sys.stderr)
            return 2
        path.write_text(json.dumps(record, indent=1) + "\n")
        print(f"wrote {path} (post-layout predictions from {args.extracted})")
        return 0
    try:
        record, cells = exccii.size(args.targets, root)
    except exccii.TargetError as exc:
        print(f"arraysizer: {exc}", file=sys.stderr)
        return 2
    from .views import xschem
    cell = cells[record["cell"]]
    for path in exccii.write(record, cells, root) + xschem.write(
            cell, root / "build" / "exccii", exccii.GENERATOR):
        print(f"wrote {path}")
    if not args.no_layout:
        from .layout import exccii as layout
        for path in layout.write(record, root):
            print(f"wrote {path}")
    return 0
