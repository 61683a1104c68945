"""Device lists: the one form the schematic, the layout and the predictions share.

A device is an instance of a kit device (npn13G2, sg13_hv_nmos, sg13_hv_pmos) with its
terminal nets and sizes. The SPICE line is the kit's xschem form (sg13g2_pr symbols):
  XQ c b e bn npn13G2 Nx=N
  XM d g s b sg13_hv_nmos w=W l=L ng=NG m=1
"""
from __future__ import annotations

from dataclasses import dataclass, field

TERMINALS = {
    "npn13G2": ("c", "b", "e", "bn"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
}


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    nx: int = 1          # npn13G2 emitters
    w_um: float = 0.0    # MOS total width
    l_um: float = 0.0
    ng: int = 1          # MOS gate fingers
    role: str = ""       # what the device does, for the views and the reports

    def __post_init__(self):
        if self.model not in TERMINALS:
            raise ValueError(f"{self.name}: unknown model {self.model}")
        missing = [t for t in TERMINALS[self.model] if t not in self.nets]
        if missing:
            raise ValueError(f"{self.name}: no net for terminal(s) {missing}")
        if self.model == "npn13G2":
            if self.nx < 1:
                raise ValueError(f"{self.name}: Nx must be 1 or more")
        else:
            if self.w_um <= 0 or self.l_um <= 0 or self.ng < 1:
                raise ValueError(f"{self.name}: bad MOS size w={self.w_um} l={self.l_um} ng={self.ng}")

    @property
    def is_mos(self) -> bool:
        return self.model != "npn13G2"

    def spice(self) -> str:
        nets = " ".join(self.nets[t] for t in TERMINALS[self.model])
        if self.model == "npn13G2":
            return f"X{self.name} {nets} npn13G2 Nx={self.nx}"
        return (f"X{self.name} {nets} {self.model} w={_um(self.w_um)} l={_um(self.l_um)} "
                f"ng={self.ng} m=1")

    def as_dict(self) -> dict:
        d = {"name": self.name, "model": self.model, "nets": dict(self.nets), "role": self.role}
        if self.is_mos:
            d.update(w_um=self.w_um, l_um=self.l_um, ng=self.ng)
        else:
            d.update(nx=self.nx)
        return d


def _um(x: float) -> str:
    return f"{x:g}u"


@dataclass
class Cell:
    name: str
    ports: list
    devices: list = field(default_factory=list)

    def add(self, *devices: Device) -> None:
        names = {d.name for d in self.devices}
        for d in devices:
            if d.name in names:
                raise ValueError(f"{self.name}: two devices named {d.name}")
            names.add(d.name)
            self.devices.append(d)

    def nets(self) -> set:
        return {n for d in self.devices for n in d.nets.values()}

    def subckt(self, header: str = "") -> str:
        lines = [header.rstrip()] if header else []
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [d.spice() for d in self.devices]
        lines.append(".ends")
        return "\n".join(lines) + "\n"
