"""ngspice runner for the IHP SG13G2 kit.

Design review DR9: the tool's own runs set PDK=ihp-sg13g2 and put the kit's
.spiceinit in each run folder; without them the PSP and r3_cmc models do not load.
One thread a run (num_threads = 1), one run folder a worker, a fixed seed a run.
"""
from __future__ import annotations

import os
import re
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

KIT = "ihp-sg13g2"
SEED = 1
WORKERS = 2                 # parallel ngspice runs; ARRAYSIZER_WORKERS raises it
WORKERS_VARIABLE = "ARRAYSIZER_WORKERS"
# A run that ends here has hung; it fails, it is never a pass.
HUNG_RUN_S = 1800
NO_OPERATING_POINT = "The operating point could not be simulated"
RETRY_GMIN = 1e-15          # S, against ngspice's 1e-12, for a run whose operating point failed

_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"^\s*(Error|ERROR)\b|could not find a valid modelname|"
                    r"unknown subckt|Could not find include file|fatal error", re.M)


class KitError(RuntimeError):
    """The kit or ngspice cannot serve the run."""


class SimError(RuntimeError):
    """ngspice ran but the run failed."""


@dataclass(frozen=True)
class Corner:
    """One corner of the specification: process, res, cap, hbt, supply, temperature."""
    name: str
    process: str = "tt"
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"
    vdd: float = 3.3
    temp: float = 27.0

    @classmethod
    def from_table(cls, row: dict) -> "Corner":
        for key in ("name", "process", "vdd", "temp"):
            if key not in row:
                raise ValueError(f"corner {row.get('name', '?')}: no '{key}'")
        return cls(name=row["name"], process=row["process"], res=row.get("res", "typ"),
                   cap=row.get("cap", "typ"), hbt=row.get("hbt", "typ"),
                   vdd=float(row["vdd"]), temp=float(row["temp"]))


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT", "")
    if not root:
        raise KitError("PDK_ROOT is not set: the kit's folder is unknown")
    kit = Path(root) / KIT
    if not kit.is_dir():
        raise KitError(f"no {KIT} kit under PDK_ROOT={root}")
    return Path(root)


def models_dir() -> Path:
    d = pdk_root() / KIT / "libs.tech" / "ngspice" / "models"
    if not d.is_dir():
        raise KitError(f"no ngspice model folder: {d}")
    return d


def spiceinit() -> Path:
    f = pdk_root() / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not f.is_file():
        raise KitError(f"no kit .spiceinit: {f}")
    return f


CORNER_LIBRARIES = {"process": ("cornerMOShv.lib", "mos_"), "res": ("cornerRES.lib", "res_"),
                    "cap": ("cornerCAP.lib", "cap_"), "hbt": ("cornerHBT.lib", "hbt_")}


def kit_sections(what: str) -> set[str]:
    """The corner names that the kit's library for what (process, res, cap, hbt) holds."""
    name, prefix = CORNER_LIBRARIES[what]
    path = models_dir() / name
    if not path.is_file():
        raise KitError(f"missing model file: {path}")
    found = re.findall(rf"^\.LIB\s+{prefix}(\w+)\s*$", path.read_text(encoding="latin-1"),
                       re.M | re.I)
    return {s for s in found if not s.endswith("_mismatch")}


def corner_lines(corner: Corner) -> list[str]:
    """The kit's corner libraries and the temperature, as deck lines."""
    m = models_dir()
    lines = [
        f".lib {m}/cornerMOShv.lib mos_{corner.process}",
        f".lib {m}/cornerHBT.lib hbt_{corner.hbt}",
        f".lib {m}/cornerRES.lib res_{corner.res}",
        f".lib {m}/cornerCAP.lib cap_{corner.cap}",
        f".temp {corner.temp:g}",
    ]
    for line in lines[:4]:
        path = Path(line.split()[1])
        if not path.is_file():
            raise KitError(f"missing model file: {path}")
    return lines


def environment() -> dict:
    env = dict(os.environ)
    env["PDK"] = KIT
    env["PDK_ROOT"] = str(pdk_root())
    env["OMP_NUM_THREADS"] = "1"
    return env


def parse_figures(text: str) -> dict[str, float]:
    """Every 'name = number' line of an ngspice log."""
    out: dict[str, float] = {}
    for line in text.splitlines():
        m = _FIGURE.match(line)
        if m:
            out[m.group(1)] = float(m.group(2))
    return out


def run(deck: str, folder: Path, seed: int = SEED) -> dict[str, float]:
    """Runs one deck in its own folder; returns its 'name = number' figures.

    The deck's title line comes first; the runner adds the fixed seed after it.
    """
    exe = shutil.which("ngspice")
    if exe is None:
        raise KitError("ngspice is not on PATH")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    # The kit's .spiceinit, and one thread a run.
    init = spiceinit().read_text()
    (folder / ".spiceinit").write_text(init.rstrip("\n") + "\nset num_threads=1\n")
    title, _, body = deck.partition("\n")
    proc, log = _attempt(exe, folder, f"{title}\n.options seed={seed}\n{body}")
    if NO_OPERATING_POINT in log:
        # ngspice's gmin and source stepping can fail on a deck of separate replicas that each
        # settle alone; a smaller gmin lets them settle together. The first log is kept.
        (folder / "run_first.log").write_text(log)
        proc, log = _attempt(exe, folder, f"{title}\n.options seed={seed} gmin={RETRY_GMIN:g}\n{body}")
    bad = _ERROR.search(log)
    if proc.returncode != 0 or bad:
        first = bad.group(0) if bad else f"exit {proc.returncode}"
        raise SimError(f"{folder}: ngspice failed ({first}); see {folder / 'run.log'}")
    return parse_figures(proc.stdout)


def _attempt(exe: str, folder: Path, text: str) -> tuple[subprocess.CompletedProcess, str]:
    (folder / "deck.sp").write_text(text)
    try:
        proc = subprocess.run([exe, "-b", "deck.sp"], cwd=folder, env=environment(),
                              capture_output=True, text=True, timeout=HUNG_RUN_S)
    except subprocess.TimeoutExpired as exc:
        raise SimError(f"{folder}: ngspice hung past {HUNG_RUN_S} s") from exc
    log = proc.stdout + "\n" + proc.stderr
    (folder / "run.log").write_text(log)
    return proc, log


def default_workers() -> int:
    text = os.environ.get(WORKERS_VARIABLE, "")
    if not text:
        return WORKERS
    if not text.isdigit() or int(text) < 1:
        raise KitError(f"{WORKERS_VARIABLE}={text!r}: give a whole number of runs, 1 or more")
    return int(text)


def run_many(jobs: dict[str, str], root: Path, workers: int | None = None) -> dict[str, dict]:
    """Runs named decks in parallel, one folder and one thread each; workers() of them."""
    workers = max(1, min(len(jobs), workers or default_workers()))
    root = Path(root)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {name: pool.submit(run, deck, root / name) for name, deck in jobs.items()}
        return {name: f.result() for name, f in futures.items()}


def run_seeds(deck: str, seeds, root: Path, workers: int | None = None) -> dict[int, dict]:
    """One deck at each seed (a mismatch draw each), in parallel; {seed: figures}."""
    seeds = list(seeds)
    workers = max(1, min(len(seeds), workers or default_workers()))
    root = Path(root)
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {s: pool.submit(run, deck, root / f"seed{s}", s) for s in seeds}
        return {s: f.result() for s, f in futures.items()}
