#!/usr/bin/env python3
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CORNERS = ("tt", "slow_hot", "fast_cold", "cross_cold", "cross_hot", "cold_low", "hot_low")
NETLIST = Path("cells/cmia.spice")
KIT_INIT = Path(os.environ.get("PDK_ROOT", "")) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"


def e1_cascode(text: str) -> str:
    """ME1 gets a cascode on VBN of two nmos cascode units, as the X sink has."""
    main = re.compile(r"^XME1 E1 IB VSS VSS (sg13_hv_nmos .*)$", re.M)
    cascode = re.search(r"^XMXC1 X1 VBN NX1 VSS (sg13_hv_nmos .*)$", text, re.M).group(1)
    edited, count = main.subn(lambda m: f"XME1 NE IB VSS VSS {m.group(1)}\nXME1C E1 VBN NE VSS {cascode}", text)
    assert count == 2, count
    return edited


def long_ib_copies(text: str) -> str:
    """Every nmos whose gate is IB, and the VBN diode, at 4 um instead of 2 um, W doubled."""
    pattern = re.compile(r"^(X\S+ \S+ (?:IB|VBN) VSS VSS) sg13_hv_nmos w=([0-9.]+)u l=2u ", re.M)
    edited, count = pattern.subn(lambda m: f"{m.group(1)} sg13_hv_nmos w={2 * float(m.group(2)):g}u l=4u ", text)
    assert count >= 10, count
    return edited


def long_copy_cascodes(text: str) -> str:
    """Z-'s nmos copy cascode (drain at PM) and the pmos reference's sink cascode (drain at
    PBC) at twice the length, W doubled."""
    edits = ((r"^(XMNMC1 PM1 VBN NM1 VSS sg13_hv_nmos) w=([0-9.]+)u l=0.5u ", 1),
             (r"^(XMRPC PBC VBN NRP VSS sg13_hv_nmos) w=([0-9.]+)u l=0.5u ", 2))
    for pattern, expected in edits:
        text, count = re.subn(pattern, lambda m: f"{m.group(1)} w={2 * float(m.group(2)):g}u l=1u ",
                              text, flags=re.M)
        assert count == expected, (pattern, count)
    return text


VARIANTS = {"as committed": lambda text: text, "E1 cascode": e1_cascode,
            "IB copies at 4 um": long_ib_copies, "long copy cascodes": long_copy_cascodes,
            "E1 cascode and long copy cascodes": lambda text: long_copy_cascodes(e1_cascode(text))}


def run(deck: Path) -> float:
    env = dict(os.environ, PDK="ihp-sg13g2")
    out = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True,
                         text=True, env=env, timeout=600).stdout
    found = re.search(r"^offset_ua = (\S+)", out, re.M)
    if not found:
        raise SystemExit(f"{deck}: no offset_ua printed")
    return float(found.group(1))


def main() -> int:
    sims = Path(sys.argv[1]) / "spec" / "op"
    work = Path(sys.argv[2] if len(sys.argv) > 2 else "build/offset_study")
    decks = []
    for name, edit in VARIANTS.items():
        folder = work / re.sub(r"\W+", "_", name)
        folder.mkdir(parents=True, exist_ok=True)
        (folder / ".spiceinit").write_text(KIT_INIT.read_text())
        (folder / "cells.spice").write_text(edit(NETLIST.read_text()))
        for corner in CORNERS:
            deck = folder / f"{corner}.sp"
            deck.write_text((sims / corner / "run.sp").read_text())
            decks.append((name, corner, deck))
    with ThreadPoolExecutor(int(os.environ.get("ARRAYSIZER_WORKERS", "2"))) as pool:
        offsets = list(pool.map(lambda item: run(item[2]), decks))
    table = {}
    for (name, corner, _), value in zip(decks, offsets):
        table.setdefault(name, {})[corner] = value
    print("| variant | " + " | ".join(CORNERS) + " | largest |")
    print("|---" * (len(CORNERS) + 2) + "|")
    for name, row in table.items():
        cells = " | ".join(f"{row[c]:+.2f}" for c in CORNERS)
        print(f"| {name} | {cells} | {max(abs(v) for v in row.values()):.2f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
