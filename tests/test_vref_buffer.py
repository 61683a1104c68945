import math
from pathlib import Path

import pytest

from arraysizer.bench import cmia as cmia_post
from arraysizer.bench import post, vref_loop
from arraysizer.netlist import read_subckt
from arraysizer.sizing import buffer
from arraysizer.sizing.exccii import TargetError

NETLIST = Path("cells/cmia.spice")


# THE OUTPUT SOURCE'S CURRENT

def test_the_largest_current_by_hand():
    # 2 x 20 x (2 + 1 / 2) uA through R1 and R3, and 3 terminals at 4 x 23 uA: 376 uA
    assert buffer.current_max_ua(2.0, 1.0, 23.0, 4.0) == pytest.approx(376.0)


def test_a_conveyor_terminal_carries_four_ib():
    cell = read_subckt(Path("cells/exccii_zplus.spice").read_text(), "exccii_zplus")
    assert buffer.terminal_ratio(cell) == pytest.approx(4.0)


def test_source_units_cover_the_current_just_past_each_unit():
    units = {"tt": 104.0, "slow_hot": 80.0}
    assert buffer.source_units(400.0, units) == 5
    assert buffer.source_units(400.1, units) == 6
    assert buffer.source_units(400.0, dict(reversed(list(units.items())))) == 5


@pytest.mark.parametrize("current, unit", [(0.0, 80.0), (400.0, 0.0), (float("nan"), 80.0)])
def test_no_current_or_no_unit_fails(current, unit):
    with pytest.raises(TargetError):
        buffer.source_units(current, {"tt": unit})


# OVERLOAD FIGURE

SIZING = {"full_scale": {"iout_ua": 20.0}}


def test_overload_is_the_least_side_in_full_scale_outputs():
    assert cmia_post.overload(30.0, 21.0, SIZING) == pytest.approx(1.05)
    assert cmia_post.overload(21.0, 30.0, SIZING) == pytest.approx(1.05)


def test_overload_just_past_the_limit():
    assert cmia_post.overload(19.98, 40.0, SIZING) < 1.0 < cmia_post.overload(20.02, 40.0, SIZING)


def test_a_folded_back_output_reads_below_one():
    # the probe of design review DR27: -1.5 uA at 20 uA in
    assert cmia_post.overload(38.4, 1.5, SIZING) == pytest.approx(0.075)


@pytest.mark.parametrize("sizing", [{}, {"full_scale": {"iout_ua": 0}}, {"full_scale": {"iout_ua": "20"}},
                                    {"full_scale": {"iout_ua": True}}])
def test_overload_without_a_full_scale_fails(sizing):
    with pytest.raises(post.PostError, match="full_scale"):
        cmia_post.overload(30.0, 30.0, sizing)


def test_overload_with_a_garbled_line_fails():
    with pytest.raises(post.PostError):
        cmia_post.judge("overload", "beyond_plus_ua = 3x\nbeyond_minus_ua = 30\n", SIZING, {})
    with pytest.raises(post.PostError, match="beyond_minus_ua"):
        cmia_post.judge("overload", "beyond_plus_ua = 30\n", SIZING, {})


# LOOP BREAK

def test_the_loop_is_opened_at_the_feedback_gate_only():
    text = vref_loop.broken(NETLIST.read_text())
    cell = text[text.index(".subckt cmia"):]
    assert f"XMP1 D1 {vref_loop.BREAK_NODE} TL VDD" in cell
    assert f"LLOOP {vref_loop.BREAK_NODE} VBUF 1e9" in cell
    assert text.count(vref_loop.BREAK_NODE) == 3


@pytest.mark.parametrize("change, says", [("XMP1 D1 VBUF", "XMP1 D1 VR0"), ("XMP1 ", "XMQ1 ")])
def test_a_netlist_without_the_feedback_gate_fails(change, says):
    text = NETLIST.read_text().replace(change, says, 1)
    with pytest.raises(post.PostError):
        vref_loop.broken(text)


def test_a_netlist_without_the_cell_fails():
    with pytest.raises(post.PostError, match="no subcircuit cmia"):
        vref_loop.broken(".subckt other A B\nR1 A B 1k\n.ends\n")


# PHASE MARGIN

def _loop(crossing_deg, low_deg=0.0, low_db=60.0):
    return {"crossing_hz": 9e6, "crossing_deg": crossing_deg, "low_deg": low_deg, "low_db": low_db}


def test_phase_margin_from_the_phase_at_crossing():
    assert vref_loop.phase_margin_deg(_loop(-120.0), "0") == pytest.approx(60.0)
    # a phase that cph starts a turn away
    assert vref_loop.phase_margin_deg(_loop(-480.0, low_deg=-360.0), "0") == pytest.approx(60.0)


def test_phase_margin_fails_without_loop_gain_or_a_figure():
    with pytest.raises(post.PostError, match="no loop gain"):
        vref_loop.phase_margin_deg(_loop(-120.0, low_db=-1.0), "0")
    with pytest.raises(post.PostError, match="crossing_deg"):
        vref_loop.phase_margin_deg({"crossing_hz": 1e6, "low_deg": 0, "low_db": 50}, "0")


def _judged(margins, bandwidths):
    loops = {k: _loop(m - 180.0) for k, m in zip(vref_loop.LOADS_F, margins)}
    return vref_loop.judge(loops, {k: {"f3db_hz": b} for k, b in zip(vref_loop.BANDWIDTH_LOADS, bandwidths)})


def test_the_least_margin_and_bandwidth_in_both_orders():
    a = _judged([60, 44.9, 70, 80], [15e6, 9.9e6])
    b = _judged([80, 70, 44.9, 60], [9.9e6, 15e6])
    assert a["pm_min_deg"] == b["pm_min_deg"] == pytest.approx(44.9)
    assert a["f3db_loaded_mhz"] == b["f3db_loaded_mhz"] == pytest.approx(9.9)


def test_a_missing_run_fails():
    loops = {k: _loop(-120.0) for k in list(vref_loop.LOADS_F)[:3]}
    with pytest.raises(post.PostError, match="runs"):
        vref_loop.judge(loops, {k: {"f3db_hz": 1e7} for k in vref_loop.BANDWIDTH_LOADS})


# SECOND METHOD: THE STEP'S OVERSHOOT

def _margin_from_overshoot(overshoot):
    """Phase margin of the second-order loop with this step overshoot."""
    damping = -math.log(overshoot) / math.sqrt(math.pi ** 2 + math.log(overshoot) ** 2)
    return math.degrees(math.atan(2 * damping / math.sqrt(math.sqrt(1 + 4 * damping ** 4) - 2 * damping ** 2)))


def test_the_phase_margin_at_tt_with_100_pf_against_the_step_overshoot(tmp_path):
    from arraysizer.kit import runner
    header = runner.corner_lines(runner.Corner("tt"))
    ports = vref_loop.cell_ports(NETLIST.read_text(), "cmia")
    opened = tmp_path / "opened.spice"
    opened.write_text(vref_loop.broken(NETLIST.read_text()))
    loop = runner.run(vref_loop.loop_deck(header, opened, ports, 100e-12, 3.3, 27), tmp_path / "loop")
    margin = vref_loop.phase_margin_deg(loop, "100p")

    # A 2 mV step in series with the reference gate, the loop closed.
    text = NETLIST.read_text().replace("XMP2 O1 VR0 TL VDD", "XMP2 O1 VR0S TL VDD", 1)
    end = text.index(".ends", text.index(".subckt cmia"))
    stepped = tmp_path / "stepped.spice"
    stepped.write_text(text[:end] + "VSTEP VR0S VR0 dc 0 pulse(0 2m 1u 1n 1n 10u 20u)\n" + text[end:])
    lines = ["* step"] + header + [".param vdd=3.3", f".include {stepped}", "I1 0 in1 dc 0",
                                   "I2 0 in2 dc 0"] + vref_loop._top(ports, 100e-12) + [
        ".control", "tran 1n 3u 0 1n", "let rise = v(xdut.vbuf) - v(xdut.vbuf)[0]",
        "meas tran peak max rise from=1u to=3u", "meas tran final avg rise from=2.5u to=3u",
        "print peak", "print final", ".endc", ".end"]
    step = runner.run("\n".join(lines), tmp_path / "step")
    overshoot = step["peak"] / step["final"] - 1
    assert step["final"] == pytest.approx(2e-3, rel=0.05)
    assert margin == pytest.approx(_margin_from_overshoot(overshoot), abs=10)
