from __future__ import annotations

import hashlib
import json
import subprocess
from pathlib import Path

STAMP = "stamp.json"  # in each output folder of a build
OUTPUTS = ("exccii", "cmia", "gds")  # the folders a build writes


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
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps(stamp, indent=1) + "\n")
    return path


def check_stamps(root: Path, folders) -> dict:
    """The stamp that the named folders under build/ share; a missing or differing one is an error
    that names both."""
    return _shared(Path(root) / "build", list(folders))


def check_record(record: Path) -> dict:
    """The stamp of the build that wrote record, which every other output folder beside its own
    must share: a bench or the datasheet reads one record and trusts the rest of that build."""
    folder = Path(record).parent
    others = [name for name in OUTPUTS if name != folder.name and (folder.parent / name).is_dir()]
    return _shared(folder.parent, [folder.name, *others])


def _shared(build: Path, folders: list[str]) -> dict:
    stamps = {}
    for folder in folders:
        path = build / folder / STAMP
        try:
            stamps[folder] = json.loads(path.read_text())
        except FileNotFoundError as exc:
            raise StampError(f"no {_shown(path)}: {_shown(build / folder)} is from no build of this tool; "
                             f"run the build again") from exc
        except (json.JSONDecodeError, UnicodeDecodeError) as exc:
            raise StampError(f"{_shown(path)}: not valid JSON ({exc}); run the build again") from exc
    first, *rest = folders
    for folder in rest:
        if stamps[folder] != stamps[first]:
            raise StampError(f"{_shown(build / first)} and {_shown(build / folder)} come from two builds "
                             f"({stamp_text(stamps[first])} against {stamp_text(stamps[folder])}); run the build again")
    return stamps[first]


def _shown(path: Path) -> str:
    parts = path.parts
    if "build" not in parts:
        return path.as_posix()
    return Path(*parts[len(parts) - 1 - parts[::-1].index("build"):]).as_posix()


def stamp_text(stamp: dict) -> str:
    return (f"{stamp.get('targets')} {str(stamp.get('targets_sha256'))[:12]}, commit {stamp.get('commit')}, "
            f"layout {stamp.get('layout')}")
