from __future__ import annotations

import hashlib
import json
import subprocess
from pathlib import Path

STAMP = "stamp.json"  # in each output folder of a build


class StampError(RuntimeError):
    """Records from two builds, or a folder that no build of the tool wrote."""


def build_stamp(targets: Path, root: Path, layout: bool) -> dict:
    """What makes one build: the targets file and its hash, the checkout's commit, the options."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=root,
                                 capture_output=True, text=True, check=True).stdout.strip()
        commit += "+changes" if changed else ""
    except (OSError, subprocess.CalledProcessError):
        commit = "no git checkout"
    return {"targets": str(targets), "targets_sha256": hashlib.sha256(Path(targets).read_bytes()).hexdigest(),
            "commit": commit, "layout": layout}


def write_stamp(folder: Path, stamp: dict) -> Path:
    path = Path(folder) / STAMP
    path.write_text(json.dumps(stamp, indent=1) + "\n")
    return path


def check_stamps(root: Path, folders) -> dict:
    """The stamp that the named folders under build/ share; a missing or differing one is an error
    that names both."""
    stamps = {}
    for folder in folders:
        path = Path("build") / folder / STAMP
        try:
            stamps[folder] = json.loads((root / path).read_text())
        except FileNotFoundError as exc:
            raise StampError(f"no {path}: build/{folder} is from no build of this tool; run the build again") \
                from exc
        except json.JSONDecodeError as exc:
            raise StampError(f"{path}: not valid JSON ({exc}); run the build again") from exc
    first, *rest = folders
    for folder in rest:
        if stamps[folder] != stamps[first]:
            raise StampError(f"build/{first} and build/{folder} come from two builds ({_text(stamps[first])} "
                             f"against {_text(stamps[folder])}); run the build again")
    return stamps[first]


def _text(stamp: dict) -> str:
    return (f"{stamp.get('targets')} {str(stamp.get('targets_sha256'))[:12]}, commit {stamp.get('commit')}, "
            f"layout {stamp.get('layout')}")
