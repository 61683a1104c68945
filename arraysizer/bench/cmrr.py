from __future__ import annotations

import math
import os
import re
import sys
from pathlib import Path

from ..sizing import trim
from ..sizing.amplifier import TRIM_BITS
from .post import PostError, command_environment, load_sizing
from .vce import SIZING, SIZING_VARIABLE, TRIM_PORT

PRODUCTION_TEMP_C = 27.0      # where the trim is set, as a production test does
PRODUCTION_VDD_V = 3.3
LOAD_V = 1.2
F_HZ = 1e3
_DROPPED = re.compile(r"^\s*\.(temp\b|param\s+vdd\s*=)", re.I)


def cell_ports(text: str, cell: str) -> list[str]:
    """The ports of a subcircuit, continuation lines included."""
    lines = text.splitlines()
    for n, line in enumerate(lines):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
            ports = words[2:]
            for more in lines[n + 1:]:
                if not more.startswith("+"):
                    break
                ports += more[1:].split()
            return [p for p in ports if "=" not in p]
    raise PostError(f"no subcircuit {cell}")


def header_lines(text: str) -> list[str]:
    """The corner's libraries and seed from signoff's header, less its temperature and
    supply, which each run sets for itself."""
    return [line for line in text.splitlines() if not _DROPPED.match(line)]


def trim_bits(ports: list[str]) -> list[int]:
    """Bit k of each TRIMk port, in port order; a cell without all five fails."""
    bits = [int(m.group(1)) for p in ports if (m := TRIM_PORT.fullmatch(p))]
    if sorted(bits) != list(range(TRIM_BITS)):
        raise PostError(f"the cell's ports {' '.join(ports)} lack TRIM0 to TRIM4")
    return bits


def code_lines(code: int, bits: list[int], vdd_v: float) -> list[str]:
    return [f"alter vtrim{b} dc = {vdd_v:g}" if code >> b & 1 else f"alter vtrim{b} dc = 0"
            for b in bits]


def deck(header: list[str], netlist: Path, ports: list[str], codes: list[int], temp_c: float,
         vdd_v: float) -> str:
    """Gains Iout / Iin of IN1 alone and IN2 alone at 1 kHz at each trim code in turn;
    cm_ratio = Acm / Ad with Ad = (h1 - h2) / 2 and Acm = h1 + h2, printed as its real and
    imaginary parts, cm_ratio_N and cm_ratio_imag_N for the N-th code."""
    bits = trim_bits(ports)
    nets = [f"trim{m.group(1)}" if (m := TRIM_PORT.fullmatch(p)) else p.lower() for p in ports]
    lines = ["* cmrr: common-mode ratio at each trim code"] + header + [
        f".include {Path(netlist).resolve()}", f".temp {temp_c:g}",
        f"xdut {' '.join(nets)} cmia", f"VDD vdd 0 {vdd_v:g}", "VSS vss 0 0",
        "I1 0 in1 dc 0 ac 1", "I2 0 in2 dc 0 ac 0", f"VOUT out 0 {LOAD_V:g}"]
    lines += [f"VTRIM{b} trim{b} 0 0" for b in bits]
    lines.append(".control")
    for n, code in enumerate(codes):
        # Each ac run opens a new plot, ac1, ac2 and so on: h1 is read from its own.
        h1 = f"ac{2 * n + 1}.h1"
        lines += code_lines(code, bits, vdd_v)
        lines += ["alter I1 acmag = 1", "alter I2 acmag = 0", f"ac lin 1 {F_HZ:g} {F_HZ:g}",
                  "let h1 = i(vout)", "alter I1 acmag = 0", "alter I2 acmag = 1",
                  f"ac lin 1 {F_HZ:g} {F_HZ:g}", "let h2 = i(vout)",
                  f"let ratio = 2 * ({h1} + h2) / ({h1} - h2)",
                  f"let cm_ratio_{n} = real(ratio)", f"let cm_ratio_imag_{n} = imag(ratio)",
                  f"print cm_ratio_{n}", f"print cm_ratio_imag_{n}"]
    return "\n".join(lines + [".endc", ".end"])


def ratios_of(figures: dict, count: int, what: str) -> list[complex]:
    out = []
    for n in range(count):
        re_, im = figures.get(f"cm_ratio_{n}"), figures.get(f"cm_ratio_imag_{n}")
        if re_ is None or im is None or not (math.isfinite(re_) and math.isfinite(im)):
            raise PostError(f"the {what} run printed no cm_ratio_{n}")
        out.append(complex(re_, im))
    return out


def read_trim(sizing: dict) -> tuple[float, int, float]:
    """The tool's change of the ratio per code, the reset code and the tool's sigma of the
    ratio, from sizing.json."""
    t, m = sizing.get("trim", {}), sizing.get("mismatch", {})
    step, reset, sigma = t.get("ratio_per_code"), t.get("reset_code"), m.get("cm_ratio_sigma")
    if isinstance(step, bool) or not isinstance(step, (int, float)) or not step \
            or not math.isfinite(step):
        raise PostError(f"sizing.json: trim.ratio_per_code = {step!r} is not a number apart "
                        f"from zero")
    if isinstance(reset, bool) or not isinstance(reset, int) or not 0 <= reset < trim.TAPS:
        raise PostError(f"sizing.json: trim.reset_code = {reset!r} is not a code")
    if isinstance(sigma, bool) or not isinstance(sigma, (int, float)) or not sigma > 0:
        raise PostError(f"sizing.json: mismatch.cm_ratio_sigma = {sigma!r} is not positive")
    return float(step), reset, float(sigma)


def corner_conditions() -> tuple[float, float, int | None]:
    temp, vdd, seed = (os.environ.get(k, "") for k in ("SIGNOFF_TEMP", "SIGNOFF_VDD",
                                                       "SIGNOFF_SEED"))
    try:
        return float(temp), float(vdd), int(seed) if seed else None
    except ValueError as exc:
        raise PostError(f"SIGNOFF_TEMP = {temp!r}, SIGNOFF_VDD = {vdd!r}, "
                        f"SIGNOFF_SEED = {seed!r}: not numbers") from exc


def main() -> int:
    from ..kit import runner
    try:
        env = command_environment()
        temp_c, vdd_v, seed = corner_conditions()
        step, reset, sigma = read_trim(load_sizing(Path(os.environ.get(SIZING_VARIABLE) or SIZING)))
        netlist, header_path = Path(env["SIGNOFF_NETLIST"]), Path(env["SIGNOFF_HEADER"])
        if not netlist.is_file() or not header_path.is_file():
            raise PostError(f"no netlist {netlist} or no header {header_path}")
        ports = cell_ports(netlist.read_text(), "cmia")
        header = header_lines(header_path.read_text())
        folder = Path(env["SIGNOFF_DIR"]) / "cmrr"
        seed = runner.SEED if seed is None else seed
        ends = [0, trim.TAPS - 1]

        # PRODUCTION TEST
        # Both runs draw the same mismatch: one seed and one netlist, so one sample.
        try:
            low, high = ratios_of(runner.run(deck(header, netlist, ports, ends, PRODUCTION_TEMP_C,
                                                  PRODUCTION_VDD_V), folder / "production", seed),
                                  2, "production")
            code = trim.code_for(low.real, high.real)

            # AT THE CORNER
            untrimmed, trimmed = ratios_of(runner.run(deck(header, netlist, ports, [reset, code],
                                                           temp_c, vdd_v), folder / "corner", seed),
                                           2, "corner")
        except (runner.SimError, runner.KitError, trim.TrimError) as exc:
            raise PostError(str(exc)) from exc
    except PostError as exc:
        print(f"cmrr: {exc}", file=sys.stderr)
        return 1
    print(f"cm_ratio_code0 = {low.real:.6g}")
    print(f"cm_ratio_code{trim.TAPS - 1} = {high.real:.6g}")
    measured_step = (high.real - low.real) / (trim.TAPS - 1)
    print(f"trim_step = {measured_step:.6g}")
    print(f"trim_step_predicted = {step:.6g}")
    print(f"trim_step_ratio = {measured_step / step:.6g}")
    print(f"trim_code = {code}")
    print(f"cm_ratio = {trimmed.real:.6g}")
    print(f"cm_ratio_untrimmed = {untrimmed.real:.6g}")
    print(f"cm_ratio_norm = {untrimmed.real / sigma:.6g}")
    print(f"cmrr_db = {trim.cmrr_db(abs(trimmed)):.6g}")
    print(f"cmrr_untrimmed_db = {trim.cmrr_db(abs(untrimmed)):.6g}")
    return 0
