import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from arraysizer.bench import hierarchy, vce
from arraysizer.bench.post import PostError
from arraysizer.kit import runner

CASES = Path("tests/cases/vce")
BENCH = str(Path("benches/vce.py").resolve())
HIERARCHY = """* made-up hierarchy: two levels under cmia and one HBT of its own
.subckt leaf C B E VSS
XQ C B E VSS npn13G2 Nx=1
XMN E B VSS VSS sg13_hv_nmos w=1u l=1u ng=1 m=1
.ends
.subckt pair A B VDD VSS
XL1 VDD A MID VSS leaf
XL2 MID
+ B TAIL VSS leaf
XR1 TAIL VSS VSS rppd w=2u l=10u b=0 m=1
.ends
.subckt cmia IN1 IN2 OUT VREF VDD VSS
XP1 IN1 IN2 VDD VSS pair
XP2 IN2 IN1 VDD VSS pair
XQT OUT VREF
+ VSS VSS npn13G2 Nx=1
C1 OUT VSS 1f
.ends
"""
SIZING = {"hbt_count": 5, "full_scale": {"iin_diff_ua": 4, "iin_cm_ua": 10}, "vout_bias_v": 1.2}



@pytest.fixture(autouse=True)
def _built(tmp_path, stamp):
    # The benches read sizing.json only beside the stamp of the build that wrote it.
    stamp(tmp_path)

def _write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def _sizing(tmp_path, data):
    return _write(tmp_path, "sizing.json", json.dumps(data))


# HIERARCHY

def test_the_hierarchy_is_expanded_with_ports_mapped_to_the_parents_nets(tmp_path):
    ports, leaves = hierarchy.read_netlist(_write(tmp_path, "n.spice", HIERARCHY), "cmia", 5)
    assert ports == ["IN1", "IN2", "OUT", "VREF", "VDD", "VSS"]
    assert [(x.path, x.collector, x.emitter) for x in leaves] == [
        ("xdut.xp1.xl1.xq", "vdd", "xdut.xp1.mid"),
        ("xdut.xp1.xl2.xq", "xdut.xp1.mid", "xdut.xp1.tail"),
        ("xdut.xp2.xl1.xq", "vdd", "xdut.xp2.mid"),
        ("xdut.xp2.xl2.xq", "xdut.xp2.mid", "xdut.xp2.tail"),
        ("xdut.xqt", "out", "vss")]


def test_the_prototype_has_22_hbts_in_the_bias_and_three_conveyors():
    _, leaves = hierarchy.read_netlist(CASES / "cmia_proto.spice", "cmia", 22)
    owners = [x.path.rsplit(".", 1)[0] for x in leaves]
    assert [owners.count(o) for o in ("xdut", "xdut.xc1", "xdut.xc2", "xdut.xc3")] == [10, 4, 4, 4]
    q1 = next(x for x in leaves if x.path == "xdut.xc1.xq1")
    assert (q1.collector, q1.emitter) == ("xdut.xc1.c1", "xdut.xc1.e1")


@pytest.mark.parametrize("text, cell, says", [
    (HIERARCHY, "amp", "no subcircuit amp"),
    (HIERARCHY.rsplit(".ends", 1)[0], "cmia", "cmia has no .ends"),
    (HIERARCHY.replace("XR1 TAIL VSS VSS rppd w=2u l=10u b=0 m=1\n.ends\n", ""), "cmia",
     ".subckt inside pair"),
    (HIERARCHY.replace("XL1 VDD A MID VSS leaf", "XL1 VDD A MID VSS leef"), "cmia",
     "unknown subcircuit leef"),
    (HIERARCHY.replace("XL1 VDD A MID VSS leaf", "XL1 VDD A MID leaf"), "cmia",
     "XL1 has 3 nets, leaf has 4 ports"),
    (HIERARCHY.replace("XQ C B E VSS npn13G2", "XQ C B E npn13G2"), "cmia",
     "XQ has 3 nets, npn13G2 takes 4"),
    (HIERARCHY.replace("C1 OUT VSS 1f", "Q1 OUT VREF VSS npn"), "cmia", "can't read"),
    (HIERARCHY.replace("C1 OUT VSS 1f", "C1 OUT"), "cmia", "can't read")])
def test_a_garbled_netlist_fails(tmp_path, text, cell, says):
    with pytest.raises(PostError, match=says):
        hierarchy.read_netlist(_write(tmp_path, "n.spice", text), cell, 5)


def test_a_missing_instance_fails_on_the_count(tmp_path):
    text = HIERARCHY.replace("XQT OUT VREF\n+ VSS VSS npn13G2 Nx=1\n", "")
    with pytest.raises(PostError, match="4 npn13G2 in cmia, sizing.json has hbt_count 5"):
        hierarchy.read_netlist(_write(tmp_path, "n.spice", text), "cmia", 5)


def test_a_count_other_than_sizing_json_fails(tmp_path):
    with pytest.raises(PostError, match="5 npn13G2 in cmia, sizing.json has hbt_count 6"):
        hierarchy.read_netlist(_write(tmp_path, "n.spice", HIERARCHY), "cmia", 6)


def test_a_cell_without_hbts_fails(tmp_path):
    text = HIERARCHY.replace("XP1 IN1 IN2 VDD VSS pair\nXP2 IN2 IN1 VDD VSS pair\n", "")
    text = text.replace("XQT OUT VREF\n+ VSS VSS npn13G2 Nx=1\n", "")
    with pytest.raises(PostError, match="no npn13G2 in cmia"):
        hierarchy.read_netlist(_write(tmp_path, "n.spice", text), "cmia", 5)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(PostError, match="no netlist"):
        hierarchy.read_netlist(tmp_path / "none.spice", "cmia", 5)


# SIZING

def test_sizing_json_is_read_in_amperes(tmp_path):
    got = vce.read_sizing(_sizing(tmp_path, SIZING))
    assert got == {"hbt_count": 5, "iin_diff_a": pytest.approx(4e-6),
                   "iin_cm_a": pytest.approx(10e-6), "vout_bias_v": 1.2, "reset_code": None}


def test_trim_ports_sit_at_the_reset_code():
    ports = ["IN1", "TRIM0", "TRIM1", "TRIM4", "VSS"]
    assert vce.port_nets(ports, 16) == ["in1", "vss", "vss", "vdd", "vss"]
    assert vce.port_nets(ports, 3) == ["in1", "vdd", "vdd", "vss", "vss"]
    with pytest.raises(PostError, match="reset_code"):
        vce.port_nets(ports, None)


@pytest.mark.parametrize("change, says", [
    ({"hbt_count": None}, "no hbt_count"),
    ({"hbt_count": 5.0}, "hbt_count = 5.0"),
    ({"full_scale": {"iin_diff_ua": 4}}, "no full_scale.iin_cm_ua"),
    ({"full_scale": {"iin_diff_ua": "4", "iin_cm_ua": 10}}, "full_scale.iin_diff_ua = '4'"),
    ({"vout_bias_v": None}, "no vout_bias_v"),
    ({"trim": {"reset_code": 32}}, "reset_code = 32"),
    ({"trim": {"reset_code": -1}}, "reset_code = -1"),
    ({"trim": {"reset_code": True}}, "reset_code = True")])
def test_a_garbled_sizing_json_fails(tmp_path, change, says):
    data = {k: v for k, v in {**SIZING, **change}.items() if v is not None}
    with pytest.raises(PostError, match=says):
        vce.read_sizing(_sizing(tmp_path, data))


def test_a_missing_or_unreadable_sizing_json_fails(tmp_path):
    with pytest.raises(PostError, match="no .*sizing.json"):
        vce.read_sizing(tmp_path / "sizing.json")
    with pytest.raises(PostError, match="not valid JSON"):
        vce.read_sizing(_write(tmp_path, "sizing.json", '{"hbt_count": 5,'))


# JUDGING

LEAVES = [hierarchy.Leaf("xdut.xq1", "c1", "e1"), hierarchy.Leaf("xdut.xc1.xq2", "c2", "e2")]


def _run(q1, q2):
    return {"vce_0": q1, "vce_1": q2}


def test_the_worst_is_picked_over_hbts_and_runs_in_both_orders():
    runs = {"ramp10n": _run(1.1, 1.3), "ramp1u": _run(1.2, 0.9)}
    assert vce.judge(runs, LEAVES) == (1.3, "xdut.xc1.xq2", "ramp10n")
    runs = {"ramp10n": _run(0.9, 1.2), "ramp1u": _run(1.3, 1.1)}
    assert vce.judge(runs, LEAVES) == (1.3, "xdut.xq1", "ramp1u")


def test_the_settled_worst_is_picked_from_the_outage_run_in_both_orders():
    assert vce.operating_point({"vce_op_0": 1.48, "vce_op_1": 1.10}, LEAVES) == (1.48, "xdut.xq1")
    assert vce.operating_point({"vce_op_0": 1.10, "vce_op_1": 1.48}, LEAVES) == (1.48, "xdut.xc1.xq2")
    with pytest.raises(PostError, match="printed no vce_op_1"):
        vce.operating_point({"vce_op_0": 1.0}, LEAVES)
    with pytest.raises(PostError, match="nan"):
        vce.operating_point({"vce_op_0": 1.0, "vce_op_1": math.nan}, LEAVES)


def test_a_vce_not_printed_or_not_finite_fails():
    with pytest.raises(PostError, match="printed no vce_1"):
        vce.judge({"ramp10n": {"vce_0": 1.0}}, LEAVES)
    with pytest.raises(PostError, match="nan"):
        vce.judge({"ramp10n": _run(1.0, math.nan)}, LEAVES)


def _settling(end, idd, iout=(1e-7, 1e-7)):
    return {"t_end": end, "idd_0": idd[0], "idd_1": idd[1], "iout_0": iout[0], "iout_1": iout[1]}


def test_the_outage_run_is_judged_on_its_last_windows():
    stop = vce.stop_s("outage")
    assert vce.settle_end_s("outage") == stop
    assert vce.settled(_settling(stop, (-8.0e-4, -8.0e-4)), "outage") == 8.0e-4
    edge = 8.0e-4 * (1 + vce.SETTLE_REL) + vce.SETTLE_ABS_A
    assert vce.settled(_settling(stop, (-(edge - 1e-9), -8.0e-4)), "outage") == 8.0e-4
    with pytest.raises(PostError, match="supply outage has not settled"):
        vce.settled(_settling(stop, (-(edge + 1e-9), -8.0e-4)), "outage")
    with pytest.raises(PostError, match="stopped at"):
        vce.settled(_settling(vce.return_end_s(), (-8e-4, -8e-4)), "outage")


def test_a_run_that_stopped_early_or_had_not_settled_fails():
    stop = vce.stop_s("ramp1u")
    assert vce.settled(_settling(stop, (-9.6e-4, -9.6e-4)), "ramp1u") == 9.6e-4
    with pytest.raises(PostError, match="stopped at"):
        vce.settled(_settling(stop / 2, (-9.6e-4, -9.6e-4)), "ramp1u")
    with pytest.raises(PostError, match="not settled"):
        vce.settled(_settling(stop, (-8e-4, -9.6e-4)), "ramp1u")
    with pytest.raises(PostError, match="printed no iout_1"):
        vce.settled({k: v for k, v in _settling(stop, (-1e-3, -1e-3)).items()
                     if k != "iout_1"}, "ramp1u")


# THE BENCH

def _bench(tmp_path, netlist, sizing, header=None):
    if header is None:
        header = _write(tmp_path, "header.spice",
                        "\n".join(runner.corner_lines(runner.Corner("tt"))) + "\n")
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_NETLIST=str(netlist), SIGNOFF_HEADER=str(header),
               SIGNOFF_DIR=str(tmp_path / "run"), SIGNOFF_VDD="3.3", SIGNOFF_CORNER="tt",
               SIGNOFF_TEMP="27", ARRAYSIZER_SIZING=str(sizing))
    return subprocess.run([sys.executable, BENCH, "cmia"], capture_output=True, text=True,
                          env=env)


def test_the_bench_fails_without_its_environment():
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    p = subprocess.run([sys.executable, BENCH, "cmia"], capture_output=True, text=True, env=env)
    assert p.returncode == 1 and "SIGNOFF_NETLIST" in p.stderr


@pytest.mark.parametrize("netlist, sizing, says", [
    ("none.spice", "sizing.json", "no netlist"),
    ("n.spice", "none.json", "no .*none.json"),
    ("n.spice", "six.json", "hbt_count 6")])
def test_the_bench_fails_in_one_line_on_a_bad_input(tmp_path, netlist, sizing, says):
    _write(tmp_path, "n.spice", HIERARCHY)
    _sizing(tmp_path, SIZING)
    _write(tmp_path, "six.json", json.dumps({**SIZING, "hbt_count": 6}))
    p = _bench(tmp_path, tmp_path / netlist, tmp_path / sizing)
    assert p.returncode == 1 and p.stdout == ""
    assert len(p.stderr.splitlines()) == 1 and p.stderr.startswith("vce: ")
    assert re.search(says, p.stderr)


def test_the_bench_runs_and_finds_the_collector_at_vdd(tmp_path):
    sizing = _sizing(tmp_path, {**SIZING, "hbt_count": 2})
    p = _bench(tmp_path, CASES / "small_cmia.spice", sizing)
    assert p.returncode == 0, p.stderr
    figures = runner.parse_figures(p.stdout)
    assert figures["hbt_count"] == 2
    assert 3.2 < figures["vce_max_v"] < 3.35
    assert "xdut.xl2.xq1" in p.stdout


def test_a_failed_simulation_fails_the_bench(tmp_path):
    sizing = _sizing(tmp_path, {**SIZING, "hbt_count": 2})
    header = _write(tmp_path, "header.spice", ".temp 27\n")
    p = _bench(tmp_path, CASES / "small_cmia.spice", sizing, header)
    assert p.returncode == 1 and "ngspice failed" in p.stderr
    assert "vce_max_v" not in p.stdout


def test_only_the_fast_ramp_carries_the_input_steps():
    sizing = {"iin_diff_a": 1e-6, "iin_cm_a": 2e-6, "vout_bias_v": 1.2, "reset_code": 16,
              "hbt_count": 0}
    fast = vce.deck(Path("h.spice"), Path("n.spice"), "cmia", ["IN1", "VDD", "VSS"], [], 3.3,
                    sizing, "ramp10n")
    slow = vce.deck(Path("h.spice"), Path("n.spice"), "cmia", ["IN1", "VDD", "VSS"], [], 3.3,
                    sizing, "ramp1u")
    assert "5e-07" in fast.split("IIN1", 1)[1].split("\n", 1)[0]
    assert ".options" not in fast and ".options" not in slow
    assert slow.split("IIN1", 1)[1].split("\n", 1)[0] == f" vss in1 PWL(0 0 {vce.stop_s('ramp1u'):g} 0)"
    assert f"tran 1e-10 {vce.stop_s('ramp10n'):g} 0 2e-10" in fast
    assert vce.stop_s("ramp10n") == pytest.approx(10e-9 + vce.SETTLE_S + 4 * vce.HOLD_S)
    assert vce.stop_s("ramp1u") == pytest.approx(1e-6 + vce.SETTLE_S)


def test_the_outage_starts_at_the_operating_point_and_holds_out():
    sizing = {"iin_diff_a": 1e-6, "iin_cm_a": 2e-6, "vout_bias_v": 1.2, "reset_code": 16,
              "hbt_count": 0}
    leaves = [hierarchy.Leaf("xdut.xq1", "xdut.c1", "xdut.e1")]
    deck = vce.deck(Path("h.spice"), Path("n.spice"), "cmia", ["IN1", "VDD", "VSS"], leaves, 3.3,
                    sizing, "outage")
    start, fall = vce.OUTAGE_START_S, vce.OUTAGE_START_S + vce.FALL_S
    supply = deck.split("VDD vdd 0 ", 1)[1].split("\n", 1)[0]
    assert supply == (f"PWL(0 3.3 {start:g} 3.3 {fall:g} 0 {fall + vce.OFF_S:g} 0 "
                      f"{vce.return_end_s():g} 3.3)")
    assert "VOUT out 0 1.2\n" in deck
    assert deck.splitlines()[1] == ".options method=gear reltol=1e-4"
    assert f"tran 5e-10 {vce.stop_s('outage'):g} 0 1e-09" in deck
    assert "uic" not in deck
    assert "let vce_op_0 = vce_wave_0[0]" in deck
    assert vce.return_end_s() == pytest.approx(0.5e-6 + 2e-6 + 10e-6 + 200e-9)


# RUNNING

def _collapsing_runner(monkeypatch, says):
    calls = []

    def run(deck, folder, seed=runner.SEED):
        calls.append(deck)
        folder.mkdir(parents=True, exist_ok=True)
        if says[len(calls) - 1]:
            (folder / "run.log").write_text(f"doAnalyses: TRAN:  {says[len(calls) - 1]}; time = 1e-05\n")
            raise runner.SimError(f"{folder}: ngspice failed")
        (folder / "run.log").write_text("vce_0 = 1.0\n")
        return {"vce_0": 1.0}

    monkeypatch.setattr(runner, "run", run)
    return calls


def test_a_run_whose_step_collapsed_runs_once_more_at_half_the_step(tmp_path, monkeypatch):
    calls = _collapsing_runner(monkeypatch, ["Timestep too small", None])
    runs = vce.simulate({"outage": "coarse"}, tmp_path, lambda run: "fine")
    assert runs == {"outage": {"vce_0": 1.0}} and calls == ["coarse", "fine"]
    assert "Timestep too small" in (tmp_path / "outage" / "run_first.log").read_text()
    assert vce.RETRY_STEP_SCALE == 0.5


def test_a_second_collapse_or_another_failure_fails(tmp_path, monkeypatch):
    _collapsing_runner(monkeypatch, ["Timestep too small", "Timestep too small"])
    with pytest.raises(runner.SimError):
        vce.simulate({"outage": "coarse"}, tmp_path / "a", lambda run: "fine")
    calls = _collapsing_runner(monkeypatch, ["singular matrix", None])
    with pytest.raises(runner.SimError):
        vce.simulate({"outage": "coarse"}, tmp_path / "b", lambda run: "fine")
    assert calls == ["coarse"]


def test_the_finer_deck_halves_the_step():
    sizing = {"iin_diff_a": 1e-6, "iin_cm_a": 2e-6, "vout_bias_v": 1.2, "reset_code": 16,
              "hbt_count": 0}
    deck = vce.deck(Path("h.spice"), Path("n.spice"), "cmia", ["IN1", "VDD", "VSS"], [], 3.3,
                    sizing, "outage", vce.RETRY_STEP_SCALE)
    assert f"tran 2.5e-10 {vce.stop_s('outage'):g} 0 5e-10" in deck
