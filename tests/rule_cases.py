import subprocess
import sys
from pathlib import Path

import klayout.db as db

from arraysizer.layout import pdk

RULES = Path(__file__).resolve().parent.parent / "rules"


def write_boxes(path, shapes, top="TOP", dbu=pdk.DBU_UM):
    """A one-cell layout of (layer, (left, bottom, right, top)) boxes in um."""
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def run_rule(name, path, *args):
    """The rule's script run as CI runs it."""
    return subprocess.run([sys.executable, str(RULES / f"{name}.py"), str(path), *args], capture_output=True,
                          text=True, timeout=60)


def check_rule(module, path, capsys, *args):
    """The rule's main in this process: exit code, stdout lines, stderr."""
    code = module.main([str(path), *args])
    output = capsys.readouterr()
    return code, output.out.splitlines(), output.err
