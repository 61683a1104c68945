import shutil
import subprocess
import sys
import tarfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def test_installing_leaves_nothing_in_build(tmp_path):
    # A copy of the tracked tree, installed without its dependencies into a venv of its own; pip builds
    # it with the setuptools that pyproject.toml asks for.
    if shutil.which("git") is None:
        pytest.fail("git is not on PATH: the tracked tree can't be copied")
    archive = tmp_path / "tree.tar"
    subprocess.run(["git", "archive", "--format=tar", "-o", str(archive), "HEAD"], cwd=ROOT, check=True)
    tree = tmp_path / "tree"
    with tarfile.open(archive) as tar:
        tar.extractall(tree, filter="data")
    shutil.copy(ROOT / "pyproject.toml", tree / "pyproject.toml")
    subprocess.run([sys.executable, "-m", "venv", str(tmp_path / "venv")], check=True)
    run = subprocess.run([str(tmp_path / "venv" / "bin" / "pip"), "install", "--quiet", "--no-deps",
                          str(tree)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert not (tree / "build").exists(), sorted(p.name for p in (tree / "build").iterdir())
