import sys
import time
from pathlib import Path

import pytest

from arraysizer import cli

CASES = Path("tests/cases/bad_targets")
SAYS = sorted(CASES.glob("*.says"))
# Cases that still misbehave stay here, each with what it does instead; none today.
MISSES: dict = {}


def test_the_cases_are_those_the_generator_writes(tmp_path):
    sys.path.insert(0, str(CASES))
    try:
        import make_cases
    finally:
        sys.path.pop(0)
    written = make_cases.write(tmp_path)
    assert [p.name for p in written] == [p.name for p in SAYS]
    for path in tmp_path.iterdir():
        assert path.read_text() == (CASES / path.name).read_text(), path.name
    assert len(SAYS) >= 40


@pytest.mark.parametrize("says", SAYS, ids=[p.stem for p in SAYS])
def test_a_bad_targets_file_ends_in_one_line_within_5_s(says, capsys):
    if says.stem in MISSES:
        pytest.xfail(MISSES[says.stem])
    before = sorted(p.name for p in Path("build").iterdir()) if Path("build").is_dir() else []
    start = time.monotonic()
    code = cli.main(["build", str(says.with_suffix(".toml")), "--no-layout"])
    seconds = time.monotonic() - start
    err = capsys.readouterr().err
    lines = err.strip().splitlines()
    assert code == 2, err
    assert len(lines) == 1 and lines[0].startswith("arraysizer: ") and "Traceback" not in err, err
    assert says.read_text().strip() in lines[0], lines[0]
    assert seconds < 5.0, f"{says.stem}: the error came after {seconds:.1f} s"
    after = sorted(p.name for p in Path("build").iterdir()) if Path("build").is_dir() else []
    assert after == before, "a failed build changed build/"
