import re
import shutil
from pathlib import Path

import pytest

from arraysizer.kit import rppd, runner
from arraysizer.sizing import rppd as sizing

# Hand-written from the kit's rppd: weff = w + 0.006 um in the subcircuit, xw = 0.006 um in
# the model, 260 ohm/sq at res_typ, rzspec 35 ohm um.
KIT = rppd.RppdModel(sheet_ohm=260.0, width_offset_um=0.012, head_ohm_um=35.0, head_um=0.86,
                     area_ff_um2=0.090, edge_ff_um=0.025)


def _kit_copy(tmp_path, change=None):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in (rppd.MODEL_FILE, rppd.CORNER_FILE):
        text = (runner.models_dir() / name).read_text()
        if change and change[0] == name:
            text = change[1](text)
        (folder / name).write_text(text)
    return folder


# READING THE KIT

def test_the_kits_rppd_is_read_with_both_width_offsets():
    assert rppd.read_model(runner.models_dir()) == KIT


@pytest.mark.parametrize("name", [rppd.MODEL_FILE, rppd.CORNER_FILE])
def test_a_missing_model_file_fails(tmp_path, name):
    folder = _kit_copy(tmp_path)
    (folder / name).unlink()
    with pytest.raises(runner.KitError, match=f"missing model file.*{name}"):
        rppd.read_model(folder)


@pytest.mark.parametrize("file, pattern, says", [
    (rppd.MODEL_FILE, r"\+xw=0\.006\n", "no xw"),
    (rppd.MODEL_FILE, r"\+weff=w\+0\.006e-6\n", "no weff"),
    (rppd.MODEL_FILE, r"\+rzspec=35e-6\n", "no rzspec"),
    (rppd.MODEL_FILE, r"\.ends rppd", "no"),
    (rppd.CORNER_FILE, r"\.param rsh_rppd  = 260\.0", "no rsh_rppd in res_typ"),
])
def test_a_kit_without_a_parameter_fails_naming_it(tmp_path, file, pattern, says):
    def cut(text):
        # only the rppd subcircuit's or res_typ's own line goes
        start = text.index(".subckt rppd") if file == rppd.MODEL_FILE else text.index(".LIB res_typ")
        done, count = re.subn(pattern, "", text[start:], count=1)
        assert count == 1, pattern
        return text[:start] + done
    folder = _kit_copy(tmp_path, (file, cut))
    with pytest.raises(runner.KitError, match=says):
        rppd.read_model(folder)


def test_a_garbled_offset_fails(tmp_path):
    folder = _kit_copy(tmp_path, (rppd.MODEL_FILE, lambda t: t.replace("+xw=0.006", "+xw=0..006")))
    with pytest.raises(runner.KitError, match="no xw"):
        rppd.read_model(folder)


def test_a_changed_offset_moves_the_width(tmp_path):
    folder = _kit_copy(tmp_path, (rppd.MODEL_FILE, lambda t: t.replace("+xw=0.006", "+xw=0.010")))
    assert rppd.read_model(folder).width_offset_um == pytest.approx(0.016)


# ONE LEG OF EACH WIDTH AGAINST NGSPICE

def _legs():
    """The longest leg of each width in the committed amplifier netlist."""
    legs = {}
    for w, l in re.findall(r"rppd w=([\d.]+)u l=([\d.]+)u", Path("cells/cmia.spice").read_text()):
        legs[float(w)] = max(legs.get(float(w), 0.0), float(l))
    return sorted(legs.items())


def test_the_amplifier_uses_three_widths():
    assert len(_legs()) == 3


def test_one_leg_of_each_width_against_an_ngspice_operating_point(tmp_path):
    lines = ["* rppd legs"] + runner.corner_lines(runner.Corner("tt"))
    for i, (w, l) in enumerate(_legs()):
        lines += [f"Xr{i} n{i} 0 0 rppd w={w}u l={l}u b=0 m=1", f"V{i} n{i} 0 dc 0.01"]
    lines += [".control", "op"] + [f"let r{i} = 0.01 / (-i(v{i}))\nprint r{i}" for i in range(len(_legs()))]
    lines += [".endc", ".end"]
    f = runner.run("\n".join(lines), tmp_path / "legs")
    for i, (w, l) in enumerate(_legs()):
        assert sizing.leg_ohm(w, l) == pytest.approx(f[f"r{i}"], rel=5e-4), (w, l)


def test_the_drawn_width_alone_would_miss_a_2_um_leg_by_more_than_the_tolerance():
    drawn_only = KIT.sheet_ohm * 33.31 / 2.0 + 2 * KIT.head_ohm_um / 2.0
    assert drawn_only / sizing.leg_ohm(2.0, 33.31) - 1 > 5e-4


def test_the_leg_formula_is_the_kits_by_hand():
    # 260 x 33.31 / 2.012 + 2 x 35 / 2 = 4339.47 ohm
    assert sizing.leg_ohm(2.0, 33.31) == pytest.approx(4339.47, abs=0.01)
