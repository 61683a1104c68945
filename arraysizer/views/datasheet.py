"""Datasheet of the EXCCII conveyor cell: doc/exccii.md and doc/exccii_rx.png.

Run from the project's root: python -m arraysizer.views.datasheet [--root DIR].

Reads the run of `signoff run signoff/exccii.toml`:
- build/signoff/exccii/report.json (verdict, checks, the spec check's items and figures);
- build/signoff/exccii/spec/values.csv (row, where, value, unit, netlist);
- build/signoff/exccii/spec/<bench>/<corner>/run.log and post.log ("name = number" lines);
and the locked specification (signoff/exccii.limits.toml) and the tool's predictions
(build/exccii/sizing.json).

Each *_err_pct figure is |simulated - predicted| / |predicted| in percent (the exccii
specification). beta is Vx / Vy (the EXCCII thesis, section 3.4.1). The Rx prediction starts
from Rx = VT / (2 IB) (the CCCII paper, section II, eq. 6) and adds the tool's parasitic terms.

Anything missing or garbled that the document needs stops it (exit 1): a row with no value
in values.csv is written as not measured, never filled in.
"""
from __future__ import annotations

import argparse
import csv
import dataclasses
import datetime
import io
import json
import math
import re
import subprocess
import sys
import tomllib
from pathlib import Path

from ..bench import post

CELL = "exccii"
MODULE = "arraysizer.views.datasheet"
COMMAND = f"signoff run signoff/{CELL}.toml"
RUN_DIR = Path("build/signoff") / CELL
REPORT = RUN_DIR / "report.json"
RUN_COMMIT = Path("build/signoff") / f"{CELL}.commit"   # noted just before the run
VALUES = RUN_DIR / "spec" / "values.csv"
LIMITS = Path("signoff") / f"{CELL}.limits.toml"
CONFIG = Path("signoff") / f"{CELL}.toml"          # the project's own rows
SIZING = Path("build") / CELL / "sizing.json"
DATASHEET = Path("doc") / f"{CELL}.md"
RX_PLOT = Path("doc") / f"{CELL}_rx.png"
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
RX_PLOT_INCHES = (6.4, 4.2)
RX_PLOT_DPI = 100            # 640 x 420 px
SAME_FIGURE_REL = 1e-9       # values.csv and post.log hold the same printed number


class DatasheetError(RuntimeError):
    """The datasheet can't be written from these files."""


@dataclasses.dataclass(frozen=True)
class Column:
    """Figures that a bench printed, in one table cell: log is "run" or "post"."""

    log: str
    names: tuple[str, ...]
    heading: str


@dataclasses.dataclass(frozen=True)
class Row:
    """A [[spec]] row of the specification."""

    name: str
    figure: str
    unit: str
    about: str
    stretch: bool
    min: float | None
    max: float | None

    @property
    def bench(self) -> str:
        return self.figure.split(".", 1)[0]

    @property
    def quantity(self) -> str:
        return self.figure.split(".", 1)[1] if "." in self.figure else ""

    @property
    def limit_text(self) -> str:
        bars = (("at least", self.min), ("at most", self.max))
        parts = [f"{word} {bar:g} {self.unit}".strip() for word, bar in bars if bar is not None]
        return ", ".join(parts) or "no limit"

    def margin(self, value: float) -> float:
        """Distance inside the limit; negative outside (as signoff judges a row)."""
        sides = [sign * (value - bar) for sign, bar in ((1, self.min), (-1, self.max))
                 if bar is not None]
        return min(sides, default=0.0)


@dataclasses.dataclass(frozen=True)
class Value:
    """One line of values.csv."""

    where: str
    value: float
    netlist: str


def _ib_text(ib_ua: float) -> str:
    return f"{ib_ua:g}"


def row_columns(figure: str, rx_points_ua: list[float]) -> tuple[list[Column], str]:
    """The measured and predicted figures beside a row's figure, and the log that prints it.

    Unknown figures get no columns: the table then holds values.csv alone.
    """
    ibs = [_ib_text(ib) for ib in rx_points_ua]
    at = " / ".join(ibs)
    ib = Column("run", ("ib_ua",), "IB (uA)")
    views = {
        "vyvx.beta_err_pct": [
            ib,
            Column("run", ("beta_x1",), "beta X1 (V/V)"),
            Column("run", ("beta_x2",), "beta X2 (V/V)"),
            Column("post", ("beta_pred",), "beta predicted (V/V)")],
        "vyvx.vrange_v": [ib],
        "ixiz.alpha_err_pct": [
            ib,
            Column("run", ("alpha_z1p",), "alpha Z1+ (A/A)"),
            Column("run", ("alpha_z2p",), "alpha Z2+ (A/A)"),
            Column("post", ("alpha_p_pred",), "alpha Z+ predicted (A/A)"),
            Column("run", ("alpha_z1n",), "alpha Z1- (A/A)"),
            Column("run", ("alpha_z2n",), "alpha Z2- (A/A)"),
            Column("post", ("alpha_n_pred",), "alpha Z- predicted (A/A)")],
        "ixiz.irange_ua": [ib],
        "ixiz.zspan_v": [
            Column("post", ("zspan_z1p_v",), "Z1+ span (V)"),
            Column("post", ("zspan_z1n_v",), "Z1- span (V)"),
            Column("post", ("zspan_z2p_v",), "Z2+ span (V)"),
            Column("post", ("zspan_z2n_v",), "Z2- span (V)")],
        "rx.rx_err_pct": [
            Column("run", tuple(f"rx_x1_ib{i}" for i in ibs), f"Rx X1 at IB = {at} uA (ohm)"),
            Column("run", tuple(f"rx_x2_ib{i}" for i in ibs), f"Rx X2 at IB = {at} uA (ohm)"),
            Column("post", tuple(f"rx_pred_ib{i}" for i in ibs),
                   f"Rx predicted at IB = {at} uA (ohm)")],
        "yz.ry_err_pct": [
            Column("run", ("ry_ohm",), "Ry (ohm)"),
            Column("post", ("ry_pred_ohm",), "Ry predicted (ohm)")],
        "yz.cy_err_pct": [
            Column("run", ("cy_ff",), "Cy (fF)"),
            Column("post", ("cy_pred_ff",), "Cy predicted (fF)")],
        "yz.rz_err_pct": [
            Column("run", ("rz_z1p_ohm",), "Rz Z1+ (ohm)"),
            Column("run", ("rz_z2p_ohm",), "Rz Z2+ (ohm)"),
            Column("post", ("rz_p_pred_ohm",), "Rz Z+ predicted (ohm)"),
            Column("run", ("rz_z1n_ohm",), "Rz Z1- (ohm)"),
            Column("run", ("rz_z2n_ohm",), "Rz Z2- (ohm)"),
            Column("post", ("rz_n_pred_ohm",), "Rz Z- predicted (ohm)")],
        "yz.cz_err_pct": [
            Column("run", ("cz_z1p_ff",), "Cz Z1+ (fF)"),
            Column("post", ("cz_z1p_pred_ff",), "Cz Z1+ predicted (fF)"),
            Column("run", ("cz_z2p_ff",), "Cz Z2+ (fF)"),
            Column("post", ("cz_z2p_pred_ff",), "Cz Z2+ predicted (fF)"),
            Column("run", ("cz_z1n_ff",), "Cz Z1- (fF)"),
            Column("post", ("cz_z1n_pred_ff",), "Cz Z1- predicted (fF)"),
            Column("run", ("cz_z2n_ff",), "Cz Z2- (fF)"),
            Column("post", ("cz_z2n_pred_ff",), "Cz Z2- predicted (fF)")],
    }
    if figure in views:
        return views[figure], "post"
    return [], ""


# ---------------------------------------------------------------- reading

def _rel(root: Path, path: Path) -> str:
    try:
        return path.relative_to(root).as_posix()
    except ValueError:
        return path.as_posix()


def read_report(root: Path) -> dict:
    path = root / REPORT
    if not path.is_file():
        raise DatasheetError(f"no {REPORT}: run `{COMMAND}` first")
    try:
        report = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{REPORT}: not valid JSON: {exc}") from exc
    if not isinstance(report, dict):
        raise DatasheetError(f"{REPORT}: not a JSON object")
    for key, kind in (("verdict", str), ("checks", dict), ("not_run", list)):
        if not isinstance(report.get(key), kind):
            raise DatasheetError(f"{REPORT}: no {key} ({kind.__name__})")
    for name, check in report["checks"].items():
        if not isinstance(check, dict) or not isinstance(check.get("status"), str) \
                or not isinstance(check.get("items", []), list):
            raise DatasheetError(f"{REPORT}: check {name} has no status or items")
    if "spec" not in report["checks"]:
        said = ", ".join(report["not_run"]) or "none"
        raise DatasheetError(f"{REPORT} has no spec check (not run: {said}): "
                             f"run `{COMMAND}` in full")
    return report


def _toml(root: Path, rel: Path) -> dict:
    path = root / rel
    if not path.is_file():
        raise DatasheetError(f"no {rel}")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as exc:
        raise DatasheetError(f"{rel}: not valid TOML: {exc}") from exc


def read_limits(root: Path) -> tuple[list[Row], list[str]]:
    """The locked rows, then the project's own rows of signoff/exccii.toml; the corners."""
    data = _toml(root, LIMITS)
    corners = [c.get("name") for c in data.get("corner", [])]
    if not corners or not all(isinstance(c, str) and c for c in corners):
        raise DatasheetError(f"{LIMITS}: every [[corner]] needs a name")
    rows = []
    for rel, entries in ((LIMITS, data.get("spec", [])), (CONFIG, _toml(root, CONFIG).get("spec", []))):
        for entry in entries:
            if not entry.get("name") or not entry.get("figure"):
                raise DatasheetError(f"{rel}: a [[spec]] row lacks its name or figure: {entry}")
            rows.append(Row(name=entry["name"], figure=entry["figure"], unit=entry.get("unit", ""),
                            about=entry.get("about", ""), stretch=bool(entry.get("stretch", False)),
                            min=entry.get("min"), max=entry.get("max")))
        if rel == LIMITS and not rows:
            raise DatasheetError(f"{LIMITS}: no [[spec]] row")
    return rows, corners


def read_values(root: Path, rows: list[Row]) -> dict[str, list[Value]]:
    """values.csv by row, in file order; every line parsed, or the datasheet stops."""
    path = root / VALUES
    if not path.is_file():
        raise DatasheetError(f"no {VALUES}: the spec check wrote no table; run `{COMMAND}`")
    known = {row.name: row for row in rows}
    found: dict[str, list[Value]] = {}
    with path.open(newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != VALUES_HEADER:
        raise DatasheetError(f"{VALUES}:1: header is not {','.join(VALUES_HEADER)}")
    for n, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES_HEADER):
            raise DatasheetError(f"{VALUES}:{n}: {len(fields)} fields, "
                                 f"expected {len(VALUES_HEADER)}")
        name, where, text, unit, netlist = fields
        if name not in known:
            raise DatasheetError(f"{VALUES}:{n}: row {name!r} is not in the specification")
        if not where:
            raise DatasheetError(f"{VALUES}:{n}: no corner for row {name}")
        if not re.fullmatch(post._NUMBER, text.strip()):
            raise DatasheetError(f"{VALUES}:{n}: value {text!r} is not a number")
        value = float(text)
        if not math.isfinite(value):
            raise DatasheetError(f"{VALUES}:{n}: value {text!r} is not finite")
        if unit != known[name].unit:
            raise DatasheetError(f"{VALUES}:{n}: unit {unit!r}; the specification gives "
                                 f"{name} in {known[name].unit!r}")
        found.setdefault(name, []).append(Value(where, value, netlist))
    return found


def read_sizing(root: Path) -> dict:
    path = root / SIZING
    if not path.is_file():
        raise DatasheetError(f"no {SIZING}: run `python -m arraysizer build targets/chip1.toml`")
    try:
        sizing = json.loads(path.read_text())
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{SIZING}: not valid JSON: {exc}") from exc
    if not isinstance(sizing, dict) or not isinstance(sizing.get("post_layout"), dict):
        raise DatasheetError(f"{SIZING}: no post_layout predictions")
    points = sizing.get("rx_points_ua")
    if not isinstance(points, list) or not points \
            or not all(isinstance(p, (int, float)) and p > 0 for p in points):
        raise DatasheetError(f"{SIZING}: no rx_points_ua")
    return sizing


def predicted_rx_ohm(sizing: dict, corner: str, ib_ua: float) -> float:
    """rx_ohm of sizing.json at this corner and IB: the post-layout prediction, which the
    rx row holds (design review DR6)."""
    if "post_layout" not in sizing:
        raise DatasheetError(f"{SIZING}: no post_layout predictions")
    per_ib = sizing["post_layout"].get(corner)
    if not isinstance(per_ib, dict):
        raise DatasheetError(f"{SIZING}: no predictions at corner {corner}")
    for key, figures in per_ib.items():
        try:
            at = float(key)
        except ValueError as exc:
            raise DatasheetError(f"{SIZING}: IB key {key!r} at {corner} is not a number") from exc
        if abs(at - ib_ua) <= 1e-6 * ib_ua:
            rx = figures.get("rx_ohm") if isinstance(figures, dict) else None
            if not isinstance(rx, (int, float)) or not math.isfinite(rx):
                raise DatasheetError(f"{SIZING}: no rx_ohm at {corner}, IB = {ib_ua:g} uA")
            return float(rx)
    raise DatasheetError(f"{SIZING}: no prediction at {corner}, IB = {ib_ua:g} uA")


def run_folder(root: Path, bench: str, where: str) -> Path:
    """signoff's folder for one run: spec/<bench>/<where, other characters as _>."""
    return root / RUN_DIR / "spec" / bench / re.sub(r"[^\w.+-]", "_", where)


def read_log(root: Path, path: Path, names: list[str]) -> dict[str, float]:
    """The last value printed under each name; a missing file, name or number stops."""
    if not path.is_file():
        raise DatasheetError(f"no {_rel(root, path)}")
    try:
        return post.figures(path.read_text(), names)
    except post.PostError as exc:
        raise DatasheetError(f"{_rel(root, path)}: {exc}") from exc


def read_printed(root: Path, path: Path, names: list[str]) -> dict[str, float | None]:
    """The last value printed under each name, None where the name is not printed or there is
    no file; a printed value that is not a finite number stops."""
    found: dict[str, str] = {}
    if path.is_file():
        for line in path.read_text().splitlines():
            m = post._LINE.match(line)
            if m and m.group(1) in names:
                found[m.group(1)] = m.group(2)
    out: dict[str, float | None] = {}
    for name in names:
        if name not in found:
            out[name] = None
            continue
        if not re.fullmatch(post._NUMBER, found[name]) or not math.isfinite(float(found[name])):
            raise DatasheetError(f"{_rel(root, path)}: {name} = {found[name]!r} is not a number")
        out[name] = float(found[name])
    return out


def git_commit(root: Path) -> str:
    """Short commit of the checkout, with +changes when tracked files differ from it."""
    def git(*args: str) -> str:
        try:
            done = subprocess.run(["git", *args], cwd=root, capture_output=True, text=True,
                                  check=False)
        except OSError as exc:
            raise DatasheetError(f"git can't run: {exc}") from exc
        if done.returncode != 0:
            raise DatasheetError(f"git {' '.join(args)} failed: {done.stderr.strip()}")
        return done.stdout

    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line for line in git("status", "--porcelain").splitlines()
               if line and not line.startswith("??")]
    return commit + "+changes" * bool(changed)


def note_commit(root: Path) -> Path:
    """The checkout's commit, noted before `signoff run`: the run is made from it."""
    path = root / RUN_COMMIT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(git_commit(root) + "\n")
    return path


def run_commit(root: Path) -> str:
    path = root / RUN_COMMIT
    if not path.is_file():
        raise DatasheetError(f"no {RUN_COMMIT}: the run's commit was not noted; run "
                             f"`make signoff`")
    text = path.read_text().strip()
    if not re.fullmatch(r"[0-9a-f]{4,40}(\+changes)?", text):
        raise DatasheetError(f"{RUN_COMMIT}: {text!r} is not a commit")
    if path.stat().st_mtime > (root / REPORT).stat().st_mtime:
        raise DatasheetError(f"{RUN_COMMIT} was noted after {REPORT} was written: run "
                             f"`make signoff` again")
    return text


def run_date(root: Path, report: dict) -> tuple[str, str]:
    """The run's date, and where it comes from: the report's own, else report.json's time."""
    for key in ("date", "time", "finished", "started"):
        if isinstance(report.get(key), str) and report[key]:
            return report[key], f"report.json, {key}"
    stamp = (root / REPORT).stat().st_mtime
    when = datetime.datetime.fromtimestamp(stamp, datetime.timezone.utc)
    return when.strftime("%Y-%m-%d %H:%M UTC"), "the time report.json was written"


# ---------------------------------------------------------------- judging

def worst(row: Row, values: list[Value]) -> Value:
    """The value nearest to or furthest past the limit; the first of equals."""
    if not values:
        raise DatasheetError(f"row {row.name}: no value to judge")
    return min(values, key=lambda v: row.margin(v.value))


def verdict_word(row: Row, value: float) -> str:
    if row.min is None and row.max is None:
        return "measured"
    return "met" if row.margin(value) >= 0 else "missed"


def _fmt(value: float) -> str:
    return f"{value:.6g}"


def _spec_reasons(report: dict) -> dict[str, str]:
    """Why signoff measured no value for a row: its item's text and pending reason, or its note."""
    spec = report["checks"]["spec"]
    reasons = {}
    for item in spec.get("items", []):
        if isinstance(item, dict) and item.get("name"):
            text = str(item.get("text", ""))
            if item.get("pending"):
                text += f" (pending: {item['pending']})"
            reasons[item["name"]] = text
    for note in spec.get("notes", []):
        m = re.match(r"stretch row (\S+), ([^:]+): (.*)$", str(note))
        if m:
            reasons[m.group(1)] = m.group(3)
    return reasons


def _spec_figure(report: dict, row: Row) -> float | None:
    figures = report["checks"]["spec"].get("figures", {}) or {}
    for key in (f"spec.{row.name}", f"spec.{row.name}.schematic"):
        if key in figures:
            entry = figures[key]
            value = entry.get("value") if isinstance(entry, dict) else entry
            if not isinstance(value, (int, float)):
                raise DatasheetError(f"{REPORT}: figure {key} is not a number")
            return float(value)
    return None


# ---------------------------------------------------------------- writing

def _table(headings: list[str], lines: list[list[str]]) -> list[str]:
    out = ["| " + " | ".join(headings) + " |", "|" + "---|" * len(headings)]
    out += ["| " + " | ".join(cells) + " |" for cells in lines]
    return out


def _corner_cells(root: Path, row: Row, where: str, here: list[Value], columns: list[Column],
                  figure_log: str) -> list[str]:
    """One table line's figures from the run's logs.

    Where values.csv holds the row, every figure must be printed and agree with values.csv.
    Where it does not, the figures the deck printed are shown and the rest are "not printed".
    """
    folder = run_folder(root, row.bench, where)
    need: dict[str, list[str]] = {"run": [], "post": []}
    for col in columns:
        need[col.log] += list(col.names)
    if here and figure_log:
        need[figure_log].append(row.quantity)
    if here:
        printed = {log: read_log(root, folder / f"{log}.log", names) if names else {}
                   for log, names in need.items()}
    else:
        printed = {log: read_printed(root, folder / f"{log}.log", names)
                   for log, names in need.items()}
    if here and figure_log:
        logged = printed[figure_log][row.quantity]
        if not any(math.isclose(logged, v.value, rel_tol=SAME_FIGURE_REL) for v in here):
            raise DatasheetError(
                f"{_rel(root, folder / (figure_log + '.log'))}: {row.quantity} = {logged:g}; "
                f"{VALUES} gives {worst(row, here).value:g} at {where}: "
                "the files are from different runs")
    cells = []
    for col in columns:
        got = [printed[col.log].get(n) for n in col.names]
        if all(g is None for g in got):
            cells.append("not printed")
        else:
            cells.append(" / ".join("not printed" if g is None else _fmt(g) for g in got))
    return cells


def _row_section(root: Path, row: Row, values: list[Value], corners: list[str], report: dict,
                 reasons: dict[str, str], rx_points_ua: list[float],
                 run_words: str) -> tuple[list[str], list[str]]:
    """The row's part of the datasheet, and its line of the summary table."""
    kind = "stretch row: printed, gates nothing" if row.stretch else "binding row"
    out = [f"## {row.name} ({kind})", ""]
    if row.about:
        out += [row.about + ".", ""]
    out += [f"- Figure: {row.figure}.", f"- Limit: {row.limit_text}."]
    stretch = " (stretch)" * row.stretch
    unmeasured = [row.name, row.limit_text, "not measured", "", "", "not measured" + stretch]
    bench_dir = root / RUN_DIR / "spec" / row.bench
    reported = _spec_figure(report, row)
    why = reasons.get(row.name, "")
    if values and reported is None:
        raise DatasheetError(f"{VALUES} has row {row.name}, and {REPORT} has no figure "
                             f"spec.{row.name}: the files are from different runs")
    if not values and reported is not None:
        raise DatasheetError(f"{REPORT} gives spec.{row.name} = {reported:g}, "
                             f"and {VALUES} has no line for it: the files are from different runs")
    if not values and not bench_dir.is_dir():
        out += ["- Worst: not measured.",
                f"- No bench yet: this run has no {row.bench} bench "
                f"({_rel(root, bench_dir)} does not exist)."]
        out += [f"- signoff: {why}."] * bool(why)
        return out + [""], unmeasured

    if values:
        chosen = worst(row, values)
        if not math.isclose(reported, chosen.value, rel_tol=SAME_FIGURE_REL):
            raise DatasheetError(f"{REPORT} gives spec.{row.name} = {reported:g}; the worst in "
                                 f"{VALUES} is {chosen.value:g}: the files are from different runs")
        status = verdict_word(row, chosen.value)
        out += [f"- Worst: {_fmt(chosen.value)} {row.unit} at {chosen.where}: {status}{stretch}.",
                f"- Netlist: {', '.join(sorted({v.netlist for v in values}))}."]
        summary = [row.name, row.limit_text, _fmt(chosen.value), row.unit, chosen.where,
                   status + stretch]
    else:
        out += ["- Worst: not measured.",
                f"- The {row.bench} bench ran and signoff took no value for this row from it."]
        out += [f"- signoff: {why}."] * bool(why)
        summary = unmeasured
    names = [n for n in ("run.log", "post.log") if any(bench_dir.glob(f"*/{n}"))]
    logs = f", figures from {_rel(root, bench_dir)}/<corner>/{' and '.join(names)}" if names else ""
    out += [f"- Run: {run_words}; values from {VALUES.as_posix()}{logs}."]

    columns, figure_log = row_columns(row.figure, rx_points_ua)
    by_where: dict[str, list[Value]] = {}
    for v in values:
        by_where.setdefault(v.where, []).append(v)
    lines = []
    for where in list(corners) + [w for w in by_where if w not in corners]:
        here = by_where.get(where, [])
        cells = [where] + _corner_cells(root, row, where, here, columns, figure_log)
        if here:
            many = f" ({len(here)} values)" if len(here) > 1 else ""
            value = worst(row, here).value
            cells += [_fmt(value) + many, verdict_word(row, value)]
        else:
            cells += ["not measured", "not measured"]
        lines.append(cells)
    headings = ["Corner", *(c.heading for c in columns), f"{row.name} ({row.unit})",
                "Against the limit"]
    out += [""] + _table(headings, lines) + [""]
    return out, summary


def _rx_section(root: Path, rows: list[Row], values: dict[str, list[Value]], corners: list[str],
                sizing: dict, reasons: dict[str, str], run_words: str,
                plot_run_words: str) -> tuple[list[str], bytes]:
    """Rx of X1 and X2 against IB at every corner: a table and the PNG plot."""
    points = [float(p) for p in sizing["rx_points_ua"]]
    ibs = [_ib_text(p) for p in points]
    rx_names = [f"rx_{x}_ib{i}" for x in ("x1", "x2") for i in ibs]
    rx_row = next((row for row in rows if row.figure == "rx.rx_err_pct"), None)
    measured = {v.where for v in values.get(rx_row.name, [])} if rx_row else set()
    predicted = {c: [predicted_rx_ohm(sizing, c, p) for p in points] for c in corners}
    simulated: dict[str, tuple[list[float], list[float]]] = {}
    unjudged, unprinted, notes = [], [], []
    for corner in corners:
        folder = run_folder(root, "rx", corner)
        if corner in measured:
            run = read_log(root, folder / "run.log", rx_names)
            run_pred = read_log(root, folder / "post.log", [f"rx_pred_ib{i}" for i in ibs])
            for ib, then, now in zip(ibs, (run_pred[f"rx_pred_ib{i}"] for i in ibs),
                                     predicted[corner]):
                if not math.isclose(then, now, rel_tol=1e-5):
                    notes.append(f"- At {corner}, IB = {ib} uA, the run's post script predicted "
                                 f"{_fmt(then)} ohm; {SIZING.as_posix()} now predicts "
                                 f"{_fmt(now)} ohm.")
        elif (folder / "run.log").is_file():
            run = read_printed(root, folder / "run.log", rx_names)
            if any(run[n] is None for n in rx_names):
                unprinted.append(corner)
                continue
            unjudged.append(corner)
        else:
            continue
        simulated[corner] = ([run[f"rx_x1_ib{i}"] for i in ibs], [run[f"rx_x2_ib{i}"] for i in ibs])

    why = reasons.get(rx_row.name, "") if rx_row else ""
    out = ["## Rx against IB", "", f"![Rx of X1 against IB]({RX_PLOT.name})", ""]
    if simulated:
        out += [f"- Plot and table: {run_words}; simulated Rx from "
                f"{(RUN_DIR / 'spec' / 'rx').as_posix()}/<corner>/run.log, predicted Rx (rx_ohm) "
                f"from {SIZING.as_posix()}."]
        out += ["- Error: abs(simulated - predicted) / predicted in percent, computed by this "
                "module from the table's own numbers; signoff judges rx_err from the rx post "
                "script."]
        if unjudged:
            out += [f"- At {', '.join(unjudged)} the rx deck printed Rx, and signoff took no "
                    "rx_err from these runs" + (f" (signoff: {why})" if why else "") + "."]
        missing = [c for c in corners if c not in simulated]
        if missing:
            out += [f"- Not simulated at {', '.join(missing)}: prediction only there."]
    else:
        said = "printed no complete set of Rx points" if (root / RUN_DIR / "spec" / "rx").is_dir() \
            else "has not run"
        out += [f"- The rx bench {said}: the plot and table hold the tool's prediction alone "
                f"(rx_ohm from {SIZING.as_posix()})."]
        out += [f"- signoff: {why}."] * bool(why)
        out += [f"- Run: {run_words}."]
    if unprinted:
        out += [f"- The rx run.log at {', '.join(unprinted)} does not print every Rx point: "
                "prediction only there."]
    out += notes
    lines = []
    for corner in corners:
        for k, ib in enumerate(ibs):
            if corner in simulated:
                x1, x2 = simulated[corner]
                err = max(abs(x - predicted[corner][k]) / abs(predicted[corner][k]) * 100.0
                          for x in (x1[k], x2[k]))
                cells = [_fmt(x1[k]), _fmt(x2[k]), _fmt(predicted[corner][k]), f"{err:.3g}"]
            else:
                cells = ["not simulated", "not simulated", _fmt(predicted[corner][k]), ""]
            lines.append([corner, ib, *cells])
    out += [""] + _table(["Corner", "IB (uA)", "Rx X1 simulated (ohm)", "Rx X2 simulated (ohm)",
                          "Rx predicted (ohm)", "error, worse of X1 and X2 (%)"],
                         lines) + [""]
    alone = "" if simulated else f"prediction alone: the rx bench {said}"
    return out, _rx_png(corners, points, predicted, {c: s[0] for c, s in simulated.items()},
                        plot_run_words, alone)


def _rx_png(corners: list[str], points: list[float], predicted: dict[str, list[float]],
            simulated_x1: dict[str, list[float]], run_words: str, alone: str) -> bytes:
    """Rx of X1 against IB, log-log: one solid line a corner where simulated, dashed for the
    prediction."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot

    fig, ax = pyplot.subplots(figsize=RX_PLOT_INCHES, dpi=RX_PLOT_DPI)
    colours = pyplot.get_cmap("tab10")
    for k, corner in enumerate(corners):
        colour = colours(k % 10)
        if corner in simulated_x1:
            ax.loglog(points, simulated_x1[corner], "-o", color=colour, markersize=4,
                      label=f"{corner}, X1 simulated")
        ax.loglog(points, predicted[corner], "--x", color=colour, markersize=5,
                  label=f"{corner}, predicted")
    ax.set_xlabel("IB (uA)")
    ax.set_ylabel("Rx (ohm)")
    ax.set_xticks(points)
    ax.set_xticklabels([_ib_text(p) for p in points])
    ax.minorticks_off()
    every = [rx for rxs in (*predicted.values(), *simulated_x1.values()) for rx in rxs]
    low, high = min(every), max(every)
    decades = range(math.floor(math.log10(low)) - 1, math.ceil(math.log10(high)) + 1)
    steps = [m * 10.0 ** k for k in decades for m in (1, 2, 5)]
    ticks = [t for t in steps if low / 1.2 <= t <= high * 1.2]
    ax.set_yticks(ticks)
    ax.set_yticklabels([f"{t:g}" for t in ticks])
    words = alone or "simulated X1 (solid) and prediction (dashed)"
    ax.set_title(f"{CELL} Rx against IB, {words}\n{run_words}", fontsize=8)
    ax.grid(True, which="major", linewidth=0.4)
    ax.legend(fontsize=6, ncol=2)
    fig.tight_layout()
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=RX_PLOT_DPI, metadata={"Software": None})
    pyplot.close(fig)
    return buffer.getvalue()


def build(root: Path) -> tuple[str, bytes]:
    """The datasheet's text and its Rx plot, from the files under root."""
    report = read_report(root)
    rows, corners = read_limits(root)
    values = read_values(root, rows)
    sizing = read_sizing(root)
    commit = run_commit(root)
    date, date_source = run_date(root, report)
    reasons = _spec_reasons(report)
    rx_points_ua = [float(p) for p in sizing["rx_points_ua"]]
    run_words = f"`{COMMAND}`, commit {commit}, {date}"
    plot_run_words = f"{COMMAND}, commit {commit}, {date}"

    sections, summary = [], []
    for row in rows:
        text, line = _row_section(root, row, values.get(row.name, []), corners, report, reasons,
                                  rx_points_ua, run_words)
        sections += text
        summary.append(line)
    rx_text, png = _rx_section(root, rows, values, corners, sizing, reasons, run_words,
                               plot_run_words)

    verdict = report["verdict"]
    not_run = ", ".join(report["not_run"]) or "none"
    checks = ", ".join(f"{name} {check['status']}" for name, check in report["checks"].items())
    version = report.get("version")
    out = [f"Generated by {MODULE} (`python -m {MODULE}`) from the run below; do not edit by hand.",
           "",
           f"# {CELL}: datasheet of the EXCCII conveyor cell",
           "",
           f"- Verdict: SIGNOFF {verdict}" + " (release run)" * bool(report.get("release")) + ".",
           f"- Command: `{COMMAND}`" + (f" (signoff {version})" if version else "") + ".",
           f"- Commit: {commit} (the checkout the run was made from; +changes where tracked "
           f"files differed from it).",
           f"- Date: {date} ({date_source}).",
           f"- Checks: {checks}.",
           f"- Not run: {not_run}.",
           f"- Corners: {', '.join(corners)}.",
           "",
           f"Specification rows (limits from {LIMITS.as_posix()}, then the project's own rows "
           f"from {CONFIG.as_posix()}; run: {run_words}):",
           ""]
    out += _table(["Row", "Limit", "Worst", "Unit", "Where", "Status"], summary)
    out += [""] + sections + rx_text
    return "\n".join(out).rstrip("\n") + "\n", png


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(prog=f"python -m {MODULE}", description=__doc__.split("\n")[0])
    ap.add_argument("--root", type=Path, default=Path("."), help="the project's root (default: .)")
    ap.add_argument("--out", type=Path, default=DATASHEET.parent,
                    help=f"the folder to write to (default: {DATASHEET.parent})")
    ap.add_argument("--note-commit", action="store_true",
                    help=f"note the checkout's commit in {RUN_COMMIT} before a run, and stop")
    args = ap.parse_args(argv)
    root = args.root
    try:
        if args.note_commit:
            print(f"wrote {note_commit(root).relative_to(root).as_posix()}")
            return 0
        text, png = build(root)
    except DatasheetError as exc:
        print(f"datasheet: {exc}", file=sys.stderr)
        return 1
    out = root / args.out
    out.mkdir(parents=True, exist_ok=True)
    (out / DATASHEET.name).write_text(text)
    (out / RX_PLOT.name).write_bytes(png)
    print(f"wrote {(args.out / DATASHEET.name).as_posix()}")
    print(f"wrote {(args.out / RX_PLOT.name).as_posix()}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
