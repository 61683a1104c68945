"""Shared test set-up: the project's root on sys.path, tests run from the root."""
import os
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
os.chdir(ROOT)


def _cannot_check(run, *words):
    """A rule that can't check exits 2 with one line on stderr naming what went wrong."""
    lines = run.stderr.strip().splitlines()
    assert run.returncode == 2 and run.stdout == "", (run.returncode, run.stdout, run.stderr)
    assert len(lines) == 1 and "Traceback" not in run.stderr, run.stderr
    for word in words:
        assert word in lines[0], lines[0]


@pytest.fixture
def cannot_check():
    return _cannot_check


STAMP = {"targets": "targets.toml", "targets_sha256": "0", "commit": "c", "layout": True}


def _stamp(folder, **change):
    from arraysizer.stamps import write_stamp
    return write_stamp(Path(folder), {**STAMP, **change})


@pytest.fixture
def stamp():
    return _stamp
