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
import io
import math
import re
import sys
from pathlib import Path

from ..bench import post
from .datasheet_runs import (
    _ib_text, _rel, CELL, Column, COMMAND, CONFIG, DATASHEET, DatasheetError, LIMITS, MODULE, note_commit,
    predicted_rx_ohm, read_limits, read_log, read_printed, read_report, read_sizing, read_values, REPORT,
    Row, row_columns, run_commit, RUN_COMMIT, RUN_STAMP, run_date, RUN_DIR, run_folder, RX_PLOT, RX_PLOT_DPI,
    RX_PLOT_INCHES, SAME_FIGURE_REL, SIZING, Value, VALUES)


# JUDGING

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


# WRITING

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
