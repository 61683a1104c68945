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
    args = ap.parse_args(argv)
    root = Path(".")
    try:
        record, cell = exccii.size(args.targets, root)
    except exccii.TargetError as exc:
        print(f"arraysizer: {exc}", file=sys.stderr)
        return 2
    for path in exccii.write(record, cell, root):
        print(f"wrote {path}")
    if not args.no_layout:
        from .layout import exccii as layout
        for path in layout.write(record, root):
            print(f"wrote {path}")
    return 0
