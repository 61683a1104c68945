import copy
import json
import math
from pathlib import Path

import pytest

from arraysizer.model import conveyor
from arraysizer.sizing import cmia
from arraysizer.sizing.amplifier import build
from arraysizer.sizing.exccii import TargetError
from arraysizer.netlist import Cell, Device, Instance

CASE = Path("tests/cases/targets_cmia.toml")
RECORD = Path("tests/cases/cmia_sizing.json")


def _write(tmp_path, text):
    path = tmp_path / "targets.toml"
    path.write_text(text)
    return path


def _with(tmp_path, key, value):
    lines = []
    for line in CASE.read_text().splitlines():
        if line.startswith(f"{key} ="):
            line = f"{key} = {value}" if value is not None else ""
        lines.append(line)
    return _write(tmp_path, "\n".join(lines) + "\n")


# TARGETS

def test_the_case_loads():
    assert cmia.load(CASE)["cmia"]["r1_legs"] == 8


@pytest.mark.parametrize("key,value", [
    ("gain_db", "46.01"), ("gain_db", "5.99"), ("r1_legs", "5"), ("r1_legs", "9"),
    ("vref_v", "0.99"), ("vref_v", "1.81"), ("load_bias_v", "1.81"), ("gain_band_db", "0"),
    ("bandwidth_mhz", "-1"), ("iin_cm_full_scale_ua", "-0.01"), ("r1_legs", "8.0"),
    ("supply_ma", '"1.3"'), ("limits", "3"), ("gain_db", "nan")])
def test_a_target_just_past_its_bound_fails(tmp_path, key, value):
    with pytest.raises(TargetError):
        cmia.load(_with(tmp_path, key, value))


@pytest.mark.parametrize("key,value", [
    ("gain_db", "46.0"), ("gain_db", "6.0"), ("r1_legs", "6"), ("vref_v", "1.0"),
    ("vref_v", "1.8"), ("iin_cm_full_scale_ua", "0")])
def test_a_target_at_its_bound_loads(tmp_path, key, value):
    cmia.load(_with(tmp_path, key, value))


def test_a_missing_target_fails(tmp_path):
    with pytest.raises(TargetError, match="no ptat_dvbe_min_mv"):
        cmia.load(_with(tmp_path, "ptat_dvbe_min_mv", None))


def test_a_garbled_or_missing_file_fails(tmp_path):
    with pytest.raises(TargetError, match="not valid TOML"):
        cmia.load(_write(tmp_path, CASE.read_text().replace("gain_db = 26.0", "gain_db = =")))
    with pytest.raises(TargetError, match="no targets file"):
        cmia.load(tmp_path / "none.toml")
    with pytest.raises(TargetError, match="no \\[cmia\\]"):
        cmia.load(_write(tmp_path, CASE.read_text().split("[cmia]")[0]))


def test_the_supply_row_is_read_from_the_limits():
    assert cmia.supply_row(Path("signoff/cmia.limits.toml")) == (1.5, 3.3)


def test_a_limits_file_without_a_supply_row_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kind = "analog"\n[[spec]]\nname = "gain"\nfigure = "ac.gain_db"\nmin = 1\n')
    with pytest.raises(TargetError, match="no supply row"):
        cmia.supply_row(path)


# PTAT RATIO AND RPPD

def test_ptat_ratio_is_the_smallest_array_that_reaches_the_voltage():
    # VT ln 8 at 27 C = 25.865 mV x 2.0794 = 53.79 mV.
    edge = conveyor.vt_v(27.0) * math.log(8) * 1e3
    assert edge == pytest.approx(53.79, abs=0.01)
    assert cmia.ptat_ratio(edge - 0.01) == 8
    assert cmia.ptat_ratio(edge + 0.01) == 24
    with pytest.raises(TargetError):
        cmia.ptat_ratio(conveyor.vt_v(27.0) * math.log(48) * 1e3 + 0.01)


def test_a_leg_is_its_body_and_two_heads():
    # 260 ohm/sq x 20 um / 2.012 um + 2 x 35 ohm um / 2 um = 2584.5 + 35.0 ohm.
    assert cmia.leg_ohm(2.0, 20.0) == pytest.approx(2619.5, abs=0.1)
    r = cmia.resistor(10e3)
    assert r["legs"] == 2 and r["l_um"] <= cmia.LEG_MAX_UM
    assert r["r_ohm"] == pytest.approx(10e3, rel=2e-3)
    wide = cmia.wide_resistor(20e3, 8, 2500.0)
    assert wide["body_um2"] == pytest.approx(2500, rel=0.02)
    assert wide["r_ohm"] == pytest.approx(20e3, rel=2e-3)


def test_a_leg_under_one_micron_fails():
    with pytest.raises(TargetError, match="under 1 um"):
        cmia.resistor(100.0)
    with pytest.raises(TargetError):
        cmia.resistor(-1.0)


def test_body_capacitance_is_area_and_edge():
    # (20 + 0.86) um x 2 um x 0.09 fF/um2 + 2 x (20.86 + 2) um x 0.025 fF/um.
    assert cmia.body_ff(2.0, 20.0) == pytest.approx(3.755 + 1.143, abs=1e-3)


# THE CHECKS

def _prediction(**changes):
    p = {"gain_db": 26.0, "f3db_mhz": 30.0, "idd_ma": 1.2, "e1_headroom_v": 0.35,
         "ib_ua": 20.0}
    p.update(changes)
    return {"tt": p}


class _Corner:
    name = "tt"


def _targets():
    return cmia.load(CASE)["cmia"]


@pytest.mark.parametrize("changes,message", [
    ({"gain_db": 26.51}, "gain"), ({"gain_db": 25.49}, "gain"),
    ({"f3db_mhz": 19.99}, "bandwidth"), ({"idd_ma": 1.302}, "supply"),
    ({"e1_headroom_v": 0.299}, "E1"), ({"ib_ua": 9.99}, "class A")])
def test_a_corner_just_past_a_target_fails(changes, message):
    with pytest.raises(TargetError, match=message):
        cmia.check(_prediction(**changes), _targets(), [_Corner()], 20e-6)


def test_a_corner_just_inside_every_target_passes():
    cmia.check(_prediction(gain_db=26.49, f3db_mhz=20.01, idd_ma=1.3, e1_headroom_v=0.301,
                           ib_ua=10.01), _targets(), [_Corner()], 20e-6)


def test_hbts_are_counted_through_the_conveyors():
    sub = Cell("sub", ["A", "VSS"])
    sub.add(Device("Q1", "npn13G2", {"c": "A", "b": "A", "e": "VSS", "bn": "VSS"}),
            Device("Q2", "npn13G2", {"c": "A", "b": "A", "e": "VSS", "bn": "VSS"}))
    top = Cell("top", ["A", "VSS"])
    top.add(Instance("X1", "sub", ["A", "VSS"]), Instance("X2", "sub", ["A", "VSS"]),
            Device("Q3", "npn13G2", {"c": "A", "b": "A", "e": "VSS", "bn": "VSS"}))
    assert cmia.count_hbts(top, {"sub": sub}) == 5


def test_the_cell_has_n_loop_units_and_no_ideal_element():
    from arraysizer.sizing.amplifier import RESISTORS
    r = {k: {"legs": 2, "w_um": 2.0, "l_um": 10.0} for k in RESISTORS}
    r["RD"]["legs"] = 31
    cell = build(r, 8)
    names = [d.name for d in cell.devices]
    assert sum(n.startswith("QB") for n in names) == 8
    assert {d.model for d in cell.devices} <= {"npn13G2", "sg13_hv_nmos", "sg13_hv_pmos",
                                                "rppd", "cap_cmim", "subckt"}
    assert "m=" not in " ".join(d.spice() for d in cell.devices if isinstance(d, Instance))
    with pytest.raises(ValueError, match="no size"):
        build({k: v for k, v in r.items() if k != "RP"}, 8)


def _trim_cell():
    from arraysizer.sizing.amplifier import RESISTORS
    r = {k: {"legs": 2, "w_um": 2.0, "l_um": 10.0} for k in RESISTORS}
    r["RD"]["legs"] = 31
    return build(r, 8)


def test_the_multiplexer_shares_only_its_ends_with_the_analog_part():
    # A first trim netlist named its decoder's outputs D0 .. D31, and D1 was already the
    # buffer's mirror node: the amplifier found no operating point.
    from arraysizer.sizing.amplifier import TRIM_DEVICES
    cell = _trim_cell()
    trim, rest = set(), set()
    for d in cell.devices:
        nets = set(d.nets.values()) if hasattr(d.nets, "values") else set(d.nets)
        (trim if d.name.startswith(TRIM_DEVICES) else rest).update(nets)
    taps = {"TB", "IN2"} | {f"RD_{k}" for k in range(1, 31)}
    # Y1's switches end at Y1_2, where RY, the copy of the tap's resistance, takes over
    assert trim & rest == {"VDD", "VSS", "IN1", "Y1_2", "Y2"} | taps


def _levels(cell, code):
    """Static levels of the trim's logic: a gate's output is high when a pmos path from VDD
    conducts, worked through until every output is known."""
    from arraysizer.sizing.amplifier import TRIM_DEVICES
    level = {"VDD": 1, "VSS": 0} | {f"TRIM{b}": code >> b & 1 for b in range(5)}
    pmos = [d for d in cell.devices if d.name.startswith(TRIM_DEVICES[2:5])
            and d.model == "sg13_hv_pmos"]
    outputs = {d.nets["d"] for d in pmos} - {d.nets["s"] for d in pmos}
    while outputs - level.keys():
        for out in sorted(outputs - level.keys()):
            reach, grew = {"VDD"}, True
            while grew:
                grew = False
                for d in pmos:
                    g = d.nets["g"]
                    if d.nets["s"] in reach and d.nets["d"] not in reach and g in level \
                            and level[g] == 0:
                        reach.add(d.nets["d"])
                        grew = True
            inputs = {d.nets["g"] for d in cell.devices if d.model == "sg13_hv_nmos"
                      and d.nets["d"] == out and d.name.startswith(TRIM_DEVICES[2:5])}
            if inputs <= level.keys():
                level[out] = int(out in reach)
    return level


@pytest.mark.parametrize("code", range(32))
def test_each_code_joins_y2_to_its_own_tap_through_two_switches(code):
    cell = _trim_cell()
    level = _levels(cell, code)
    on = [d for d in cell.devices if d.name.startswith("MSW") and level[d.nets["g"]]]
    reached, path = {"Y2"}, 0
    while True:
        step = {d.nets["s"] for d in on if d.nets["d"] in reached} - reached
        if not step:
            break
        reached |= step
        path += 1
    taps = {"TB": 0, "IN2": 31} | {f"RD_{k}": k for k in range(1, 31)}
    assert [taps[n] for n in reached if n in taps] == [code]
    assert path == 2
    chain = [d for d in cell.devices if d.name.startswith("MSY")]
    assert len(chain) == 2 and all(d.nets["g"] == "VDD" for d in chain)
    # No switch gate hangs on a pin.
    assert not any(d.nets["g"].startswith("TRIM") for d in cell.devices
                   if d.name.startswith("MSW"))


def test_an_open_trim_pin_is_pulled_to_the_reset_code():
    from arraysizer.sizing.amplifier import RESET_CODE
    cell = _trim_cell()
    for b in range(5):
        pull = cell.device(f"MPULL{b}")
        assert pull.nets["d"] == f"TRIM{b}"
        assert pull.nets["s"] == ("VDD" if RESET_CODE >> b & 1 else "VSS")


# THE PREDICTION AGAINST A HAND CALCULATION

def test_gain_at_tt_against_eq10_in_the_section_4_1_form():
    # Eq. 10 with R2 = R4 = RC / 2 + Rx shared across RC (the EXCCII thesis, section 4.1):
    # Ad = 2 R1 / (RC + 2 Rx) x R5 / (R6 + Rx), ideal beta and alpha. The tool's figure
    # carries beta, alpha, Ry and the body capacitance: within 0.2 dB of the hand value,
    # far under the 6 dB of a factor of 2.
    record = json.loads(RECORD.read_text())
    p = record["predictions"]["tt"]
    r, rx = p["resistors_ohm"], p["rx_ohm"]
    rx12 = (rx["C1"] + rx["C2"]) / 2
    hand = 2 * r["r1"] / (r["rc"] + 2 * rx12) * r["r5"] / (r["r6"] + rx["C3"])
    assert 20 * math.log10(hand) == pytest.approx(p["gain_db"], abs=0.2)
    assert 20 * math.log10(hand) > p["gain_db"]


def test_gain_falls_when_rc_grows():
    record = json.loads(RECORD.read_text())
    conv = record["conveyors"]["tt"]
    r = dict(record["predictions"]["tt"]["resistors_ohm"])
    body = {"R1": 0.0, "R3": 0.0, "R5": 0.0}
    base = cmia.gain_db(conv, r, body)
    more = cmia.gain_db(conv, dict(r, rc=r["rc"] * 2), body)
    assert more < base - 3
    assert cmia.f3db_hz(conv, r, body) > cmia.f3db_hz(conv, r, {"R1": 500.0, "R3": 500.0,
                                                                 "R5": 500.0})


# THE POST SCRIPT OF THE AC AND OP BENCHES

def _env(corner="tt", temp="27", vdd="3.3"):
    return {"SIGNOFF_CORNER": corner, "SIGNOFF_TEMP": temp, "SIGNOFF_VDD": vdd,
            "SIGNOFF_DIR": "."}


def _sizing():
    return {"corners": {"tt": {"temp_c": 27.0, "vdd_v": 3.3},
                        "slow_hot": {"temp_c": 125.0, "vdd_v": 2.97}},
            "predictions": {"tt": {"gain_db": 26.0, "f3db_mhz": 28.0, "idd_ma": 1.0,
                                   "idd_at_corner_ma": 1.0, "e1_headroom_v": 0.4, "offset_ua": -0.4},
                            "slow_hot": {"gain_db": 25.9, "f3db_mhz": 25.0, "idd_ma": 1.3,
                                         "idd_at_corner_ma": 1.2, "e1_headroom_v": 0.5,
                                         "offset_ua": -1.1}}}


def test_ac_figures_stand_beside_the_prediction():
    from arraysizer.bench import cmia as bench
    out = bench.judge("ac", "gain_db = 26.1\nf3db_mhz = 33.6\n", _sizing(), _env())
    assert out["gain_db_predicted"] == 26.0 and out["gain_error_db"] == pytest.approx(0.1)
    assert out["f3db_ratio"] == pytest.approx(1.2)


def test_op_takes_the_least_e1_in_any_order_and_the_supply_at_the_run_vdd():
    from arraysizer.bench import cmia as bench
    for order in ((0.31, 0.35, 0.33), (0.35, 0.33, 0.31), (0.33, 0.31, 0.35)):
        log = "idd_ma = 1.26\noffset_ua = -1.2\n" + "".join(
            f"{k} = {v}\n" for k, v in zip(("e1_zero_v", "e1_plus_v", "e1_minus_v"), order))
        at_row = bench.judge("op", log, _sizing(), _env("slow_hot", "125", "3.3"))
        assert at_row["e1_headroom_v"] == 0.31
        assert at_row["idd_ma_predicted"] == 1.3
        assert at_row["offset_ua_predicted"] == -1.1
    at_corner = bench.judge("op", log, _sizing(), _env("slow_hot", "125", "2.97"))
    assert at_corner["idd_ma_predicted"] == 1.2


@pytest.mark.parametrize("log,env,says", [
    ("gain_db = 26.1\n", _env(), "f3db_mhz"),
    ("gain_db = 26.1\nf3db_mhz = nan\n", _env(), "not a number"),
    ("gain_db = 26.1\nf3db_mhz = 1e999\n", _env(), "not finite"),
    ("gain_db = 26.1\nf3db_mhz = 3x\n", _env(), "not a number"),
    ("gain_db = 26.1\nf3db_mhz = 33\n", _env("fast_cold", "-40"), "no corner"),
    ("gain_db = 26.1\nf3db_mhz = 33\n", _env("tt", "125"), "predicted for"),
])
def test_a_missing_garbled_or_foreign_run_fails(log, env, says):
    from arraysizer.bench import cmia as bench
    from arraysizer.bench.post import PostError
    with pytest.raises(PostError, match=says):
        bench.judge("ac", log, _sizing(), env)


def test_the_benches_state_the_full_scale_of_the_targets():
    t = cmia.load(Path("targets/chip1.toml"))["cmia"]
    op = Path("benches/cmia_op.sp").read_text()
    cm, diff = t["iin_cm_full_scale_ua"], t["iout_full_scale_ua"] / 10 ** (t["gain_db"] / 20)
    assert f"alter I1 dc = -{cm + round(diff, 1) / 2:g}u" in op
    assert f"alter I2 dc = -{cm - round(diff, 1) / 2:g}u" in op
    for deck in ("benches/cmia_ac.sp", "benches/cmia_op.sp"):
        assert f"VOUT OUT 0 {t['load_bias_v']:g}" in Path(deck).read_text()


# RPPD BODY CAPACITANCE AGAINST THE KIT'S MODEL (DESIGN REVIEW DR12)

def test_body_capacitance_and_resistance_of_one_r1_leg_against_ngspice(tmp_path):
    # One R1 leg with its far end open: the input admittance at 1 MHz is j w C of the whole
    # body. Its resistance from a DC run with the far end grounded.
    from arraysizer.kit import runner
    w, l = 6.04, 51.45
    deck = "\n".join(["* rppd leg"] + runner.corner_lines(runner.Corner("tt")) + [
        f"Xc a open 0 rppd w={w}u l={l}u b=0 m=1", "Va a 0 dc 0 ac 1",
        f"Xr b 0 0 rppd w={w}u l={l}u b=0 m=1", "Vb b 0 dc 0.1",
        ".control", "op", "let r_ohm = 0.1 / (-i(vb))", "print r_ohm",
        "ac lin 1 1meg 1meg", "let c_ff = imag(-i(va)) / (2 * pi * 1e6) * 1e15",
        "print c_ff", ".endc", ".end"])
    f = runner.run(deck, tmp_path / "leg")
    assert f["c_ff"] == pytest.approx(cmia.body_ff(w, l), rel=0.10)
    assert f["r_ohm"] == pytest.approx(cmia.leg_ohm(w, l), rel=0.02)


# NOISE AND SWING

FAKE_CMIA = """.subckt cmia IN1 IN2 OUT VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VDD VSS
R1 IN1 VREF 17770
R3 IN2 VREF 17770
VR VREF VSS 1.2
G1 OUT VSS IN1 IN2 1m
.ends
"""


def test_noise_bench_reads_a_resistor_pair_as_its_thermal_noise(tmp_path):
    # Ideal gain after R1 and R3 alone: in = sqrt(4 k T (1/R1 + 1/R3)) = 1.3655 pA/rtHz at
    # 27 C for 17.77 kohm each.
    from arraysizer.kit import runner
    body = Path("benches/cmia_noise.sp").read_text().split("\n", 1)[1]
    deck = "* noise bench on ideal parts\n.param vdd=3.3\n" + FAKE_CMIA + body
    f = runner.run(deck, tmp_path / "noise")
    assert f["in_pa_rthz"] == pytest.approx(1.3655, rel=0.01)


def _fourier(runs):
    text = ""
    for amp, mag, thd in runs:
        text += (f"Fourier analysis for i(vout):\n  No. Harmonics: 10, THD: {thd} %, Gridsize: 200,"
                 f" Interpolation Degree: 1\nHarmonic Frequency   Magnitude   Phase\n"
                 f" 0       0           1e-9   0\n 1       100000      {mag}  179.6\n"
                 f" 2       200000      1e-8   90\nswing_run = {amp}\n")
    return text


def test_swing_is_where_thd_reaches_one_percent():
    from arraysizer.bench import cmia as bench
    # THD 0.5 % at 2 uA and 2 % at 8 uA: 1 % lies at 4 uA in log-log.
    runs = bench.swing_runs(_fourier([("0.1u", "-2e-6", 0.5), ("0.4u", "-8e-6", 2.0)]))
    assert runs == [(2e-6, 0.5), (8e-6, 2.0)]
    assert bench.swing_ua(runs) == pytest.approx(4.0, rel=1e-6)
    assert bench.swing_ua(list(reversed(runs))) == pytest.approx(4.0, rel=1e-6)
    assert bench.swing_ua([(2e-6, 0.5), (8e-6, 0.9)]) == pytest.approx(8.0)


def test_swing_fails_on_a_missing_run_or_thd_over_the_limit_at_once():
    from arraysizer.bench import cmia as bench
    from arraysizer.bench.post import PostError
    with pytest.raises(PostError, match="fourier"):
        bench.swing_runs(_fourier([("0.1u", "2e-6", 0.5)]) + "swing_run = 0.4u\n")
    with pytest.raises(PostError, match="smallest"):
        bench.swing_ua([(2e-6, 1.0), (8e-6, 2.0)])
