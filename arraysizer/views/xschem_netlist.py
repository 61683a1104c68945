from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

from .xschem import KIT, XschemError, xschemrc

# xschem batch netlisting: -n netlist, -s SPICE, -q quit after, -x no X display.
# undo_type memory keeps undo buffers off the disk; top_is_subckt writes the top cell as
# ".subckt ... .ends" (without it the lines are commented out: "**.subckt").
XSCHEM_TCL = "set undo_type memory; set top_is_subckt 1"
NETLIST_TIMEOUT_S = 300.0  # a guard against a hung run, not a measure of time


def netlist_command(sch: Path, out_dir: Path) -> list[str]:
    """The xschem command line that writes out_dir/<stem>.spice from sch.

    Its log, out_dir/<stem>.log, holds the ERC lines (open nets, undriven nodes).
    """
    return ["xschem", "-n", "-s", "-q", "-x", "--rcfile", str(xschemrc()),
            "--tcl", XSCHEM_TCL, "-o", str(out_dir), "-l", str(out_dir / f"{sch.stem}.log"),
            str(sch)]


def run_env(env: dict | None = None, folder: Path | None = None) -> dict:
    """The environment for an xschem run: env (or this process's) with PDK=ihp-sg13g2,
    and folder (the schematic's) first on XSCHEM_USER_LIBRARY_PATH.

    The kit's xschemrc takes the kit's folder from $PDK_ROOT/$PDK and sources
    xschem-drc and xschem-menu from there; a PDK naming another kit breaks that.
    xschem looks for symbols on its library path only, not beside the schematic, so the
    subcell symbols that write() puts there are found through the folder.
    """
    out = dict(os.environ if env is None else env)
    out["PDK"] = KIT
    if folder is not None:
        out["XSCHEM_USER_LIBRARY_PATH"] = ":".join(
            p for p in (str(Path(folder).resolve()), out.get("XSCHEM_USER_LIBRARY_PATH")) if p)
    return out


def spice_netlist(sch: Path, out_dir: Path, env: dict | None = None) -> Path:
    """Runs xschem on sch; returns out_dir/<stem>.spice, or raises XschemError.

    xschem reads $HOME/.xschem; where it is missing some runs exit 1 with no netlist,
    so the caller's HOME should hold one. xschem's exit status counts its ERC warnings
    and errors (open nets, undriven nodes); any is a failure here.
    """
    sch, out_dir = Path(sch), Path(out_dir)
    env = run_env(env, sch.parent)
    if shutil.which("xschem", path=env.get("PATH")) is None:
        raise XschemError("xschem is not on PATH: the schematic can't be netlisted")
    out_dir.mkdir(parents=True, exist_ok=True)
    out, log = out_dir / f"{sch.stem}.spice", out_dir / f"{sch.stem}.log"
    out.unlink(missing_ok=True)
    log.unlink(missing_ok=True)
    cmd = netlist_command(sch, out_dir)
    run = subprocess.run(cmd, cwd=out_dir, env=env, capture_output=True, text=True,
                         timeout=NETLIST_TIMEOUT_S)
    said = (log.read_text(errors="replace") if log.is_file() else "") + run.stderr
    if not out.is_file() or not out.read_text().strip():
        raise XschemError(f"xschem wrote no netlist {out} (exit {run.returncode}).\n"
                          f"command: {' '.join(cmd)}\nlog: {said.strip()[-2000:]}")
    if run.returncode != 0:
        raise XschemError(f"xschem exit {run.returncode} netlisting {sch}: "
                          f"{run.returncode} ERC warning(s) or error(s).\n"
                          f"command: {' '.join(cmd)}\nlog: {said.strip()[-2000:]}")
    missing = [line for line in out.read_text().splitlines() if "IS MISSING" in line]
    if missing:
        raise XschemError(f"{out}: xschem found no symbol for {len(missing)} instance(s), "
                          f"first: {missing[0].strip()}\ncommand: {' '.join(cmd)}")
    return out


# COMPARISON

# SPICE scale factors (the ngspice user manual, its table of scale factors).
_SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "mil": 25.4e-6, "m": 1e-3,
          "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
_NUMBER = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpf])?[a-z]*$")


def spice_value(text: str) -> float | str:
    """A SPICE number as a float (20u and 2e-05 are equal); other text upper-cased."""
    m = _NUMBER.match(text.lower())
    if not m:
        return text.upper()
    return float(m.group(1)) * _SCALE.get(m.group(2) or "", 1.0)


def instance_key(name: str) -> str:
    """An instance name without case and without the X that spiceprefix=X adds."""
    name = name.upper()
    return name[1:] if name.startswith("X") and len(name) > 1 else name


def spice_cell(text: str, name: str | None = None) -> tuple[list[str], dict[str, tuple]]:
    """(ports, {instance: (model, nets, parameters)}) of the one .subckt in a SPICE text,
    or of the one .subckt named name among others.

    Comment lines (*) are skipped and + lines joined. A device line is
    "name net ... model key=value ...": the tokens that are not key=value are the name,
    the nets and the model (for a subcircuit call, the called cell). Names, nets and
    models are upper-cased; parameter keys lower-cased, values numbers (spice_value).
    """
    lines = []
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    ports, devices, inside, subckts = None, {}, False, 0
    for line in lines:
        tokens = line.split()
        head = tokens[0].lower()
        if head == ".subckt":
            if name is not None and (len(tokens) < 2 or tokens[1].lower() != name.lower()):
                continue
            subckts += 1
            ports, inside = [t.upper() for t in tokens[2:] if "=" not in t], True
        elif head == ".ends":
            inside = False
        elif inside and not head.startswith("."):
            plain = [t for t in tokens if "=" not in t]
            params = dict(t.split("=", 1) for t in tokens if "=" in t)
            key = instance_key(plain[0])
            if key in devices:
                raise ValueError(f"two instances named {key}")
            devices[key] = (plain[-1].upper(), tuple(n.upper() for n in plain[1:-1]),
                            {k.lower(): spice_value(v) for k, v in params.items()})
    if subckts != 1:
        named = "" if name is None else f" {name}"
        raise ValueError(f"{subckts} .subckt{named} lines, expected one")
    return ports, devices


def _same_value(a, b) -> bool:
    if isinstance(a, float) and isinstance(b, float):
        return math.isclose(a, b, rel_tol=1e-9, abs_tol=0.0)
    return a == b


def difference(reference: str, netlist: str, cell: str | None = None) -> list[str]:
    """Where a netlist differs from the reference at the device level; empty when equal.

    Compared: the subcircuit's port list in order; the set of instances (names as
    instance_key gives them); each instance's model or called cell, terminal nets in
    order, and parameters (w, l, ng, m, Nx, b) as numbers. cell picks the reference's
    subcircuit where it also holds the subcells. The netlist must hold one .subckt only:
    a second one is an empty stand-in that xschem writes for a subcircuit symbol without
    a schematic.
    """
    out = []
    try:
        ref_ports, ref = spice_cell(reference, cell)
    except ValueError as exc:
        return [f"reference: {exc}"]
    try:
        got_ports, got = spice_cell(netlist)
    except ValueError as exc:
        return [f"netlist: {exc}"]
    if ref_ports != got_ports:
        out.append(f"ports: reference {' '.join(ref_ports)}; netlist {' '.join(got_ports)}")
    for name in sorted(ref.keys() - got.keys()):
        out.append(f"{name}: in the reference only")
    for name in sorted(got.keys() - ref.keys()):
        out.append(f"{name}: in the netlist only")
    for name in sorted(ref.keys() & got.keys()):
        (m1, n1, p1), (m2, n2, p2) = ref[name], got[name]
        if m1 != m2:
            out.append(f"{name}: model {m1} in the reference, {m2} in the netlist")
        if n1 != n2:
            out.append(f"{name}: nets {' '.join(n1)} in the reference, "
                       f"{' '.join(n2)} in the netlist")
        if p1.keys() != p2.keys() or not all(_same_value(p1[k], p2[k]) for k in p1):
            out.append(f"{name}: parameters {p1} in the reference, {p2} in the netlist")
    return out
