from __future__ import annotations

import csv
import dataclasses
import datetime
import json
import math
import re
import subprocess
import tomllib
from pathlib import Path

from ..bench import post
from ..stamps import StampError, check_record, stamp_text

CELL = "exccii"
MODULE = "arraysizer.views.datasheet"
COMMAND = f"signoff run signoff/{CELL}.toml"
RUN_DIR = Path("build/signoff") / CELL
REPORT = RUN_DIR / "report.json"
RUN_COMMIT = Path("build/signoff") / f"{CELL}.commit"   # noted just before the run
RUN_STAMP = Path("build/signoff") / f"{CELL}.stamp.json"  # the build's stamp, noted with it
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


# READING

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
        stamp = check_record(path)
        sizing = json.loads(path.read_text())
    except StampError as exc:
        raise DatasheetError(str(exc)) from exc
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{SIZING}: not valid JSON: {exc}") from exc
    noted = root / RUN_STAMP
    try:
        then = json.loads(noted.read_text())
    except FileNotFoundError as exc:
        raise DatasheetError(f"no {RUN_STAMP}: the run's build was not noted; run `make signoff`") from exc
    except (json.JSONDecodeError, UnicodeDecodeError) as exc:
        raise DatasheetError(f"{RUN_STAMP}: not valid JSON: {exc}") from exc
    if then != stamp:
        raise DatasheetError(f"{SIZING} comes from another build than the run's ({stamp_text(stamp)} against "
                             f"{stamp_text(then)} in {RUN_STAMP}); run `make signoff` again")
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
    """The checkout's commit and the build's stamp, noted before `signoff run`: the run is made
    from them."""
    try:
        stamp = check_record(root / SIZING)
    except StampError as exc:
        raise DatasheetError(str(exc)) from exc
    path = root / RUN_COMMIT
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(git_commit(root) + "\n")
    (root / RUN_STAMP).write_text(json.dumps(stamp, indent=1) + "\n")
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
