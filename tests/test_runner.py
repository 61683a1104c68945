"""The ngspice runner (design review DR9): the kit's models load with HOME empty and PDK
unset; a missing model file fails with a clear message."""
from pathlib import Path

import pytest

from arraysizer.kit import runner
from arraysizer.kit.runner import Corner


def _deck(extra=""):
    lines = ["* runner probe: one sg13_hv_nmos, one rppd, one npn13G2"]
    lines += runner.corner_lines(Corner("tt"))
    lines += [
        "VDD vdd 0 3.3",
        "XM1 vdd vdd 0 0 sg13_hv_nmos w=2u l=1u ng=1 m=1",
        "XR1 vdd r 0 rppd w=1u l=10u m=1 b=0",
        "RL r 0 1k",
        "IQ 0 qb 10u",
        "XQ1 qb qb 0 0 npn13G2 Nx=1",
        extra,
        ".control", "op",
        "let id_m1 = -i(vdd)", "print id_m1",
        "let vbe_q1 = v(qb)", "print vbe_q1",
        "let v_r = v(r)", "print v_r",
        ".endc", ".end"]
    return "\n".join(lines)


def test_kit_devices_load_with_empty_home_and_no_pdk(tmp_path, monkeypatch):
    monkeypatch.setenv("HOME", str(tmp_path / "home"))
    monkeypatch.delenv("PDK", raising=False)
    (tmp_path / "home").mkdir()
    figs = runner.run(_deck(), tmp_path / "run")
    assert 0.6 < figs["vbe_q1"] < 0.9          # an npn13G2 at 10 uA
    assert figs["id_m1"] > 1e-5                 # the nmos and the divider draw current
    # rppd at 260 ohm/sq: 10 squares, about 2.6 kohm plus ends, against 1 kohm.
    assert 0.5 < figs["v_r"] < 1.2
    assert (tmp_path / "run" / ".spiceinit").is_file()


def test_missing_kit_folder_fails_clearly(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(runner.KitError, match="no ihp-sg13g2 kit"):
        runner.corner_lines(Corner("tt"))


def test_missing_model_file_fails_clearly(tmp_path, monkeypatch):
    # Every corner library but one: the message names the one that is missing.
    real = runner.models_dir()
    models = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    models.mkdir(parents=True)
    for name in ("cornerMOShv.lib", "cornerRES.lib", "cornerCAP.lib"):
        (models / name).symlink_to(real / name)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.KitError, match="missing model file: .*cornerHBT.lib"):
        runner.corner_lines(Corner("tt"))


def test_model_file_gone_from_the_kit_fails_clearly(tmp_path, monkeypatch):
    kit = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    kit.mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(runner.KitError, match="missing model file"):
        runner.corner_lines(Corner("tt"))


def test_failed_simulation_is_an_error(tmp_path):
    with pytest.raises(runner.SimError, match="ngspice failed"):
        runner.run(_deck("XBAD a b c nosuchmodel"), tmp_path / "bad")


# AN OPERATING POINT THAT FAILS AT THE DEFAULT GMIN

def _replicas():
    slow_hot = Corner("slow_hot", process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=2.97, temp=125)
    lines = ["* replicas"] + runner.corner_lines(slow_hot)
    lines += [line for line in Path("tests/cases/replicas_no_operating_point.sp").read_text().splitlines()
              if not line.startswith("*")]
    return "\n".join(lines + [".control", "op", "let v_c1 = v(c1)", "print v_c1", ".endc", ".end"])


def test_a_failed_operating_point_is_run_again_at_a_smaller_gmin(tmp_path):
    f = runner.run(_replicas(), tmp_path / "replicas")
    assert runner.NO_OPERATING_POINT in (tmp_path / "replicas" / "run_first.log").read_text()
    assert f"gmin={runner.RETRY_GMIN:g}" in (tmp_path / "replicas" / "deck.sp").read_text()
    # The MOS part of this deck settles alone at the default gmin with C1 at 1.1025 V.
    assert f["v_c1"] == pytest.approx(1.1025, abs=1e-3)


def test_a_deck_that_settles_is_run_once(tmp_path):
    runner.run(_deck(), tmp_path / "once")
    assert not (tmp_path / "once" / "run_first.log").exists()
    assert "gmin" not in (tmp_path / "once" / "deck.sp").read_text()


def test_an_operating_point_that_fails_twice_is_an_error(tmp_path):
    deck = "* two sources on one node\nV1 a 0 1\nV2 a 0 2\nR1 a 0 1k\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(runner.SimError, match="ngspice failed"):
        runner.run(deck, tmp_path / "twice")
    assert (tmp_path / "twice" / "run_first.log").is_file()


def test_figure_parser_takes_numbers_only():
    figs = runner.parse_figures("a = 1.5\nb = 2e-3\nv(x) = 1,2\nc = nan\ntext line\n")
    assert figs == {"a": 1.5, "b": 2e-3}


def test_runs_share_the_cores_unless_told(monkeypatch):
    monkeypatch.delenv(runner.WORKERS_VARIABLE, raising=False)
    assert runner.default_workers() == 2
    monkeypatch.setenv(runner.WORKERS_VARIABLE, "6")
    assert runner.default_workers() == 6
    for bad in ("0", "two", "-1"):
        monkeypatch.setenv(runner.WORKERS_VARIABLE, bad)
        with pytest.raises(runner.KitError, match=runner.WORKERS_VARIABLE):
            runner.default_workers()
