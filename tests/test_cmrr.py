import json
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from arraysizer.bench import cmrr
from arraysizer.bench.post import PostError
from arraysizer.kit import runner

BENCH = "benches/cmrr.py"
PORTS = ["IN1", "IN2", "OUT", "VREF", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "VDD", "VSS"]
SIZING = {"trim": {"ratio_per_code": -1e-4, "reset_code": 16},
          "mismatch": {"cm_ratio_sigma": 4.7e-4}}

# An ideal stand-in: IN2's gain grows by 1e-7 per code over 1 mS, so that the ratio
# 2 (h1 + h2) / (h1 - h2) falls by 1e-4 per code and crosses zero at code 12.3. The
# temperature moves it by 3e-6 per kelvin, which the corner run must see.
FAKE_CMIA = """.subckt cmia IN1 IN2 OUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
R1 IN1 VREF 1k
R3 IN2 VREF 1k
VR VREF VSS 1.2
BT CODE VSS V = (V(TRIM0) + 2 * V(TRIM1) + 4 * V(TRIM2) + 8 * V(TRIM3) + 16 * V(TRIM4)) / V(VDD)
RT CODE VSS 1meg
BO OUT VSS I = 1m * V(IN1, VREF) - (1m + 1e-7 * (V(CODE) - 12.3) - 3e-9 * (TEMPER - 27)) * V(IN2, VREF)
.ends
"""



@pytest.fixture(autouse=True)
def _built(tmp_path, stamp):
    # The benches read sizing.json only beside the stamp of the build that wrote it.
    stamp(tmp_path)

def _write(path: Path, text: str) -> Path:
    path.write_text(text)
    return path


def _bench(tmp_path, netlist, sizing, temp="27", vdd="3.3", seed="3", extra=None):
    header = _write(tmp_path / "header.spice",
                    "\n".join(runner.corner_lines(runner.Corner("tt"))) +
                    f"\n.option seed={seed}\n.temp {temp}\n.param vdd={vdd}\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD=vdd, SIGNOFF_CORNER="tt",
               SIGNOFF_TEMP=temp, SIGNOFF_SEED=seed, ARRAYSIZER_SIZING=str(sizing), **(extra or {}))
    return subprocess.run([sys.executable, BENCH], capture_output=True, text=True, env=env)


def _figures(stdout: str) -> dict:
    return dict((k.strip(), float(v)) for k, v in
                (line.split("=") for line in stdout.splitlines() if "=" in line))


# THE DECK

def test_each_run_sets_its_own_temperature_and_supply():
    header = "* tt\n.lib x mos_tt\n.option seed=7\n.temp 125\n.param vdd=2.97\n"
    kept = cmrr.header_lines(header)
    assert kept == ["* tt", ".lib x mos_tt", ".option seed=7"]
    text = cmrr.deck(kept, Path("cells/cmia.spice"), PORTS, [5, 16], 27.0, 3.3)
    assert "xdut in1 in2 out vref trim0 trim1 trim2 trim3 trim4 vdd vss cmia" in text
    assert ".temp 27" in text and "VDD vdd 0 3.3" in text
    # Code 5 sets bits 0 and 2, code 16 bit 4 alone.
    lines = text.splitlines()
    first = lines.index("alter vtrim0 dc = 3.3")
    assert lines[first:first + 5] == ["alter vtrim0 dc = 3.3", "alter vtrim1 dc = 0",
                                      "alter vtrim2 dc = 3.3", "alter vtrim3 dc = 0",
                                      "alter vtrim4 dc = 0"]
    second = lines.index("alter vtrim4 dc = 3.3")
    assert lines[second - 4:second] == [f"alter vtrim{b} dc = 0" for b in range(4)]
    assert "let ratio = 2 * (ac3.h1 + h2) / (ac3.h1 - h2)" in lines


def test_a_cell_without_its_trim_pins_fails():
    with pytest.raises(PostError, match="TRIM0 to TRIM4"):
        cmrr.deck([], Path("cells/cmia.spice"), ["IN1", "IN2", "OUT", "VREF", "VDD", "VSS"],
                  [16], 27.0, 3.3)
    with pytest.raises(PostError, match="TRIM0 to TRIM4"):
        cmrr.trim_bits(PORTS[:8] + ["VDD", "VSS"])


def test_a_missing_or_garbled_ratio_fails():
    good = {"cm_ratio_0": 1e-4, "cm_ratio_imag_0": 1e-6}
    assert cmrr.ratios_of(good, 1, "corner") == [complex(1e-4, 1e-6)]
    for bad in ({"cm_ratio_0": 1e-4}, {"cm_ratio_0": float("nan"), "cm_ratio_imag_0": 0.0}):
        with pytest.raises(PostError, match="printed no cm_ratio_0"):
            cmrr.ratios_of(bad, 1, "corner")
    with pytest.raises(PostError, match="cm_ratio_1"):
        cmrr.ratios_of(good, 2, "production")


def test_the_trim_is_read_from_the_sizing_record():
    assert cmrr.read_trim(SIZING) == (-1e-4, 16, 4.7e-4)
    for bad in ({"trim": {"ratio_per_code": 0, "reset_code": 16}, "mismatch": SIZING["mismatch"]},
                {"trim": {"ratio_per_code": -1e-4, "reset_code": 32},
                 "mismatch": SIZING["mismatch"]},
                {"trim": {"ratio_per_code": -1e-4, "reset_code": True},
                 "mismatch": SIZING["mismatch"]},
                {"trim": SIZING["trim"]}):
        with pytest.raises(PostError):
            cmrr.read_trim(bad)


# THE SEARCH, END TO END

def test_the_code_is_set_at_27_c_and_kept_at_the_corner(tmp_path):
    netlist = _write(tmp_path / "cells.spice", FAKE_CMIA)
    sizing = _write(tmp_path / "sizing.json", json.dumps(SIZING))
    p = _bench(tmp_path, netlist, sizing, temp="125", vdd="2.97")
    assert p.returncode == 0, p.stderr
    f = _figures(p.stdout)
    assert f["trim_code"] == 12
    assert f["trim_step"] == pytest.approx(-1e-4, rel=1e-3)
    assert f["trim_step_ratio"] == pytest.approx(1.0, rel=1e-3)
    # At 125 C the ratio has moved by +2.94e-4: code 12 leaves (0.3 + 2.94) 1e-4 and the
    # reset code (2.94 - 3.7) 1e-4.
    assert f["cm_ratio"] == pytest.approx(3.24e-4, rel=0.01)
    assert f["cm_ratio_untrimmed"] == pytest.approx(-0.76e-4, rel=0.02)
    assert f["cm_ratio_norm"] == pytest.approx(f["cm_ratio_untrimmed"] / 4.7e-4, rel=1e-3)


@pytest.mark.parametrize("netlist, sizing, says", [
    ("none.spice", "sizing.json", "no netlist"),
    ("cells.spice", "none.json", "no .*none.json"),
    ("cells.spice", "zero.json", "ratio_per_code"),
    ("other.spice", "sizing.json", "no subcircuit cmia"),
    ("stuck.spice", "sizing.json", "does not act")])
def test_the_bench_fails_in_one_line_on_a_bad_input(tmp_path, netlist, sizing, says):
    _write(tmp_path / "cells.spice", FAKE_CMIA)
    _write(tmp_path / "other.spice", FAKE_CMIA.replace("cmia", "amp"))
    _write(tmp_path / "stuck.spice", FAKE_CMIA.replace("1e-7 * (V(CODE) - 12.3)", "0"))
    _write(tmp_path / "sizing.json", json.dumps(SIZING))
    _write(tmp_path / "zero.json", json.dumps({**SIZING, "trim": {"ratio_per_code": 0,
                                                                  "reset_code": 16}}))
    p = _bench(tmp_path, tmp_path / netlist, tmp_path / sizing)
    assert p.returncode == 1
    assert p.stdout == ""
    assert len(p.stderr.strip().splitlines()) == 1 and re.search(says, p.stderr)


def test_a_garbled_corner_fails(tmp_path):
    netlist = _write(tmp_path / "cells.spice", FAKE_CMIA)
    sizing = _write(tmp_path / "sizing.json", json.dumps(SIZING))
    p = _bench(tmp_path, netlist, sizing, temp="hot")
    assert p.returncode == 1 and "SIGNOFF_TEMP" in p.stderr


def test_ports_are_read_across_continuation_lines():
    text = "* cells\n.subckt amp A B\n.ends\n.subckt cmia IN1 IN2\n+ OUT VREF\n+ VDD VSS w=1\nR1 a b 1\n"
    assert cmrr.cell_ports(text, "cmia") == ["IN1", "IN2", "OUT", "VREF", "VDD", "VSS"]
    with pytest.raises(PostError, match="no subcircuit cmia"):
        cmrr.cell_ports(text.replace("cmia", "cmib"), "cmia")
