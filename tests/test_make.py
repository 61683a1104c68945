import os
import subprocess
import tarfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def _tree(tmp_path):
    archive = tmp_path / "tree.tar"
    subprocess.run(["git", "archive", "--format=tar", "-o", str(archive), "HEAD"], cwd=ROOT, check=True)
    tree = tmp_path / "tree"
    with tarfile.open(archive) as tar:
        tar.extractall(tree, filter="data")
    (tree / "Makefile").write_text((ROOT / "Makefile").read_text())
    return tree


def _up_to_date(tree):
    run = subprocess.run(["make", "-q", "build"], cwd=tree, capture_output=True, text=True)
    assert run.returncode in (0, 1), run.stdout + run.stderr
    return run.returncode == 0


def _made(tree):
    made = tree / "build" / ".made"
    made.parent.mkdir(exist_ok=True)
    made.touch()
    later = time.time() + 5
    os.utime(made, (later, later))


def test_a_second_make_with_nothing_changed_does_nothing(tmp_path):
    tree = _tree(tmp_path)
    assert not _up_to_date(tree)
    _made(tree)
    assert _up_to_date(tree)


def test_a_changed_source_builds_again(tmp_path):
    tree = _tree(tmp_path)
    for source in ("targets/chip1.toml", "signoff/exccii.limits.toml", "cells/exccii.spice",
                   "arraysizer/layout/router.py"):
        _made(tree)
        later = time.time() + 10
        os.utime(tree / source, (later, later))
        assert not _up_to_date(tree), source
