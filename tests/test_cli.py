"""The command line on bad input: one line on stderr and exit 2, build/ as it was. Each run
is `python -m arraysizer` in a folder of its own, with the made-up kit name nokit where a
wrong kit is meant."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
LIMITS = (ROOT / "signoff/exccii.limits.toml").read_text()
TT_ONLY = LIMITS[:LIMITS.index('[[corner]]\nname = "slow_hot"')] + \
    LIMITS[LIMITS.index("[[spec]]"):]
TARGETS = """[chip]
name = "chip1"
limits = "limits.toml"

[exccii]
rx_target_ohm = 323.3
ib_min_ua = 10
ib_max_ua = 80
rx_points_ua = [10, 40, 80]
vy_bias_v = 1.2
"""


def _project(tmp_path, targets=TARGETS, limits=TT_ONLY):
    (tmp_path / "targets.toml").write_text(targets)
    (tmp_path / "limits.toml").write_text(limits)
    return tmp_path


def _cli(cwd, *args, env=None):
    environment = dict(os.environ, PYTHONPATH=str(ROOT), **(env or {}))
    p = subprocess.run([sys.executable, "-m", "arraysizer", *args], cwd=cwd, env=environment,
                       capture_output=True, text=True, timeout=900)
    return p


def _one_line(p, *words):
    assert p.returncode == 2, (p.returncode, p.stderr[-2000:])
    lines = [line for line in p.stderr.splitlines() if line.strip()]
    assert len(lines) == 1 and "Traceback" not in p.stderr, p.stderr[-2000:]
    for word in words:
        assert word in lines[0], lines[0]
    return lines[0]


def test_a_kit_the_tool_does_not_serve_in_the_targets(tmp_path):
    _project(tmp_path, TARGETS.replace('name = "chip1"', 'name = "chip1"\nkit = "nokit"'))
    _one_line(_cli(tmp_path, "build", "targets.toml"), "nokit", "ihp-sg13g2")


def test_a_kit_the_tool_does_not_serve_in_the_limits(tmp_path):
    _project(tmp_path, limits=TT_ONLY.replace('kit = "ihp-sg13g2"', 'kit = "nokit"'))
    _one_line(_cli(tmp_path, "build", "targets.toml"), "nokit", "ihp-sg13g2", "limits.toml")


def test_a_corner_with_a_process_the_kit_has_not(tmp_path):
    _project(tmp_path, limits=TT_ONLY.replace('process = "tt"', 'process = "nokit"'))
    _one_line(_cli(tmp_path, "build", "targets.toml"), "corner tt", "process 'nokit'")


@pytest.mark.parametrize("rx", ["-323.3", "0", "nan"])
def test_an_rx_target_that_is_no_positive_number(tmp_path, rx):
    _project(tmp_path, TARGETS.replace("rx_target_ohm = 323.3", f"rx_target_ohm = {rx}"))
    _one_line(_cli(tmp_path, "build", "targets.toml"), "rx_target_ohm")


def test_a_garbled_limits_file_names_its_line(tmp_path):
    _project(tmp_path, limits=TT_ONLY.replace('name = "tt"', 'name = "tt'))
    _one_line(_cli(tmp_path, "build", "targets.toml"), "limits.toml", "line")


def test_a_corner_without_vdd_names_the_key(tmp_path):
    _project(tmp_path, limits=TT_ONLY.replace("vdd = 3.3\n", "", 1))
    _one_line(_cli(tmp_path, "build", "targets.toml"), "limits.toml", "vdd")


def test_a_y_bias_out_of_range_fails_before_any_simulation(tmp_path):
    # With no ngspice on PATH, a simulation would fail with another message.
    _project(tmp_path, TARGETS.replace("vy_bias_v = 1.2", "vy_bias_v = 10"))
    path = os.pathsep.join(p for p in os.environ["PATH"].split(os.pathsep)
                           if not (Path(p) / "ngspice").exists())
    _one_line(_cli(tmp_path, "build", "targets.toml", env={"PATH": path}), "vy_bias_v = 10")


def test_a_reversed_ib_range_says_so(tmp_path):
    _project(tmp_path, TARGETS.replace("ib_min_ua = 10", "ib_min_ua = 80")
             .replace("ib_max_ua = 80", "ib_max_ua = 10"))
    _one_line(_cli(tmp_path, "build", "targets.toml"), "reversed")


@pytest.mark.parametrize("env, says", [({"PDK_ROOT": ""}, "PDK_ROOT is not set"),
                                       ("no-ngspice", "ngspice is not on PATH")])
def test_a_missing_kit_or_simulator_gives_its_message_alone(tmp_path, env, says):
    _project(tmp_path)
    if env == "no-ngspice":
        env = {"PATH": os.pathsep.join(p for p in os.environ["PATH"].split(os.pathsep)
                                       if not (Path(p) / "ngspice").exists())}
    _one_line(_cli(tmp_path, "build", "targets.toml", env=env), says)


def test_a_kit_without_its_klayout_folder_leaves_build_as_it_was(tmp_path):
    # A kit folder with the ngspice models and xschem symbols but no libs.tech/klayout: the
    # sizing runs, the layout can't, and nothing of the build reaches build/ but build/failed.
    kit = tmp_path / "pdk" / "ihp-sg13g2"
    real = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    (kit / "libs.tech").mkdir(parents=True)
    for part in ("ngspice", "xschem"):
        (kit / "libs.tech" / part).symlink_to(real / "libs.tech" / part)
    (tmp_path / "project").mkdir()
    project = _project(tmp_path / "project")
    earlier = project / "build" / "exccii"
    earlier.mkdir(parents=True)
    (earlier / "sizing.json").write_text('{"from": "an earlier build"}\n')
    (project / "build" / "gds").mkdir()
    (project / "build" / "gds" / "exccii.gds").write_bytes(b"earlier")
    before = {p.relative_to(project): p.read_bytes() for p in project.rglob("*") if p.is_file()}
    _one_line(_cli(project, "build", "targets.toml", env={"PDK_ROOT": str(tmp_path / "pdk")}),
              "klayout")
    after = {p.relative_to(project): p.read_bytes() for p in project.rglob("*") if p.is_file()}
    failed = Path("build") / "failed"
    assert {p: b for p, b in after.items() if failed not in p.parents} == before
    assert any(failed in p.parents for p in after), "the failed run was not kept in build/failed"


STAMP = '{"targets": "targets.toml", "targets_sha256": "0", "commit": "c", "layout": true}\n'


def _stamped(tmp_path, *folders, stamp=STAMP):
    for folder in folders:
        (tmp_path / "build" / folder).mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / folder / "stamp.json").write_text(stamp)


def test_postlayout_with_a_garbled_sizing_record(tmp_path):
    _stamped(tmp_path, "exccii", "gds")
    (tmp_path / "build" / "exccii" / "sizing.json").write_text('{"cell": "exccii", ')
    _one_line(_cli(tmp_path, "postlayout"), "sizing.json", "not valid JSON")


def test_postlayout_without_a_sizing_record(tmp_path):
    _one_line(_cli(tmp_path, "postlayout"), "run the build first")


def test_netlist_without_the_sizing_records(tmp_path):
    _one_line(_cli(tmp_path, "netlist"), "no build/exccii/stamp.json", "run the build again")
    _stamped(tmp_path, "exccii", "cmia")
    _one_line(_cli(tmp_path, "netlist"), "run the build first")


@pytest.mark.parametrize("command, folders", [("netlist", ("exccii", "cmia")), ("postlayout", ("exccii", "gds"))])
def test_records_of_two_builds_are_refused_naming_both(tmp_path, command, folders):
    (tmp_path / "build" / "exccii").mkdir(parents=True)
    (tmp_path / "build" / "exccii" / "sizing.json").write_text("{}")
    _stamped(tmp_path, folders[0])
    _stamped(tmp_path, folders[1], stamp=STAMP.replace('"layout": true', '"layout": false'))
    _one_line(_cli(tmp_path, command), f"build/{folders[0]} and build/{folders[1]} come from two builds",
              "layout True against", "layout False")


def _conveyor_only(targets, root, layout, tree):
    (tree / "exccii").mkdir()
    (tree / "exccii" / "sizing.json").write_text("{}")
    return [tree / "exccii" / "sizing.json"]


@pytest.mark.parametrize("swap", ["exchange", "two renames"])
def test_a_build_replaces_build_whole_and_leaves_no_tree_beside_it(tmp_path, monkeypatch, swap):
    from arraysizer import cli

    monkeypatch.setattr(cli, "_build_into", _conveyor_only)
    if swap == "two renames":
        monkeypatch.setattr(cli, "RENAME_EXCHANGE", 1 << 30)  # an unknown flag: renameat2 refuses it
    for folder in ("cmia", "gds", "signoff", "extracted"):
        (tmp_path / "build" / folder).mkdir(parents=True)
    (tmp_path / "build" / "exccii").mkdir()
    (tmp_path / "build" / "exccii" / "exccii.spice").write_text("an older build's netlist\n")
    made = cli.build(Path("targets.toml"), tmp_path, False)
    assert made == [tmp_path / "build" / "exccii" / "sizing.json"]
    assert sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*")) == \
        ["build", "build/exccii", "build/exccii/sizing.json"]


def test_a_first_build_makes_build_with_the_umasks_modes(tmp_path, monkeypatch):
    from arraysizer import cli

    monkeypatch.setattr(cli, "_build_into", _conveyor_only)
    umask = os.umask(0o022)
    try:
        cli.build(Path("targets.toml"), tmp_path, False)
    finally:
        os.umask(umask)
    assert sorted(str(p.relative_to(tmp_path)) for p in tmp_path.rglob("*")) == \
        ["build", "build/exccii", "build/exccii/sizing.json"]
    assert (tmp_path / "build").stat().st_mode & 0o777 == 0o755


def test_a_build_removes_the_tree_of_a_killed_build_only(tmp_path, monkeypatch):
    from arraysizer import cli

    monkeypatch.setattr(cli, "_build_into", _conveyor_only)
    dead = subprocess.Popen(["true"])
    dead.wait()
    (tmp_path / f".build-{dead.pid}-abc").mkdir()
    (tmp_path / f".build-{os.getppid()}-abc").mkdir()  # a running build's
    cli.build(Path("targets.toml"), tmp_path, False)
    assert sorted(p.name for p in tmp_path.glob(".build-*")) == [f".build-{os.getppid()}-abc"]


def test_netlist_with_a_garbled_amplifier_record(tmp_path):
    _stamped(tmp_path, "exccii", "cmia")
    for block, text in (("exccii", "{}"), ("cmia", '{"resistors": ')):
        (tmp_path / "build" / block).mkdir(parents=True, exist_ok=True)
        (tmp_path / "build" / block / "sizing.json").write_text(text)
    _one_line(_cli(tmp_path, "netlist"), "not valid JSON")


def test_the_help_names_every_subcommand(tmp_path):
    p = _cli(tmp_path, "--help")
    assert p.returncode == 0
    for word in ("build", "postlayout", "netlist"):
        assert f"python -m arraysizer {word}" in p.stdout


def test_an_interrupted_build_prints_one_line_and_leaves_build_as_it_was(tmp_path):
    # Ctrl-C reaches the whole process group, ngspice runs included: killpg does the same.
    import signal
    import time
    (tmp_path / "signoff").mkdir()
    shutil.copy(ROOT / "signoff" / "exccii.limits.toml", tmp_path / "signoff")
    shutil.copy(ROOT / "tests" / "cases" / "targets_small.toml", tmp_path / "targets.toml")
    (tmp_path / "build" / "kept").mkdir(parents=True)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    # A shell's background job ignores SIGINT and its children inherit that: give the build
    # the default handling a terminal's Ctrl-C meets.
    run = subprocess.Popen([sys.executable, "-m", "arraysizer", "build", "targets.toml", "--no-layout"],
                           cwd=tmp_path, env=env, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True,
                           start_new_session=True, preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    deadline = time.monotonic() + 60
    while not list(tmp_path.glob(".build-*/exccii/tables/*")) and time.monotonic() < deadline:
        assert run.poll() is None, run.communicate()
        time.sleep(0.2)
    assert list(tmp_path.glob(".build-*/exccii/tables/*")), "no simulation started within 60 s"
    os.killpg(run.pid, signal.SIGINT)
    _, err = run.communicate(timeout=120)
    assert run.returncode == 130, err
    assert err.strip() == "arraysizer: interrupted; build/ is as it was", err
    assert sorted(p.name for p in (tmp_path / "build").iterdir()) == ["kept"]
    assert not list(tmp_path.glob(".build-*")), "the new tree was left beside build/"


def test_a_failed_build_keeps_its_folder_as_build_failed_the_last_only(tmp_path, monkeypatch):
    from arraysizer import cli
    from arraysizer.sizing.exccii import TargetError

    def failing(mark):
        def _build_into(targets, root, layout, tree):
            (tree / mark).write_text("a log\n")
            raise TargetError(f"a margin fails; see {tree / mark}")
        return _build_into

    for mark in ("first.log", "second.log"):
        monkeypatch.setattr(cli, "_build_into", failing(mark))
        with pytest.raises(TargetError) as raised:
            cli.build(Path("targets.toml"), tmp_path, False)
        assert str(tmp_path / "build" / "failed" / mark) in str(raised.value)
    assert sorted(p.name for p in (tmp_path / "build").iterdir()) == ["failed"]
    assert sorted(p.name for p in (tmp_path / "build" / "failed").iterdir()) == ["second.log"]
