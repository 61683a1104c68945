from __future__ import annotations

from dataclasses import dataclass, field

# Terminals in the order of the kit's xschem symbols (sg13g2_pr).
TERMINALS = {
    "npn13G2": ("c", "b", "e", "bn"),
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "rppd": ("1", "2", "bn"),
    "cap_cmim": ("PLUS", "MINUS"),
}
MOS = ("sg13_hv_nmos", "sg13_hv_pmos")


@dataclass
class Device:
    name: str
    model: str
    nets: dict
    nx: int = 1          # npn13G2 emitters
    w_um: float = 0.0    # MOS total width, resistor or capacitor width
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
        return self.model in MOS

    @property
    def is_mos_capacitor(self) -> bool:
        """A MOS with drain and source on one net: it carries no drain current."""
        return self.is_mos and self.nets["d"] == self.nets["s"]

    def spice(self) -> str:
        return self.instance(f"X{self.name}", self.nets)

    def instance(self, name: str, nodes: dict) -> str:
        """The SPICE line of this device as instance name, its terminals on nodes."""
        nets = " ".join(nodes[t] for t in TERMINALS[self.model])
        if self.model == "npn13G2":
            return f"{name} {nets} npn13G2 Nx={self.nx}"
        if self.model == "rppd":
            return f"{name} {nets} rppd w={_um(self.w_um)} l={_um(self.l_um)} b=0 m=1"
        if self.model == "cap_cmim":
            return f"{name} {nets} cap_cmim w={_um(self.w_um)} l={_um(self.l_um)} m=1"
        return (f"{name} {nets} {self.model} w={_um(self.w_um)} l={_um(self.l_um)} "
                f"ng={self.ng} m=1")

    def as_dict(self) -> dict:
        d = {"name": self.name, "model": self.model, "nets": dict(self.nets), "role": self.role}
        if self.is_mos:
            d.update(w_um=self.w_um, l_um=self.l_um, ng=self.ng)
        elif self.model == "npn13G2":
            d.update(nx=self.nx)
        else:
            d.update(w_um=self.w_um, l_um=self.l_um)
        return d


@dataclass
class Instance:
    """A subcircuit of the project's own (a conveyor inside the amplifier), never with m=."""
    name: str
    cell: str
    nets: list
    role: str = ""
    model = "subckt"
    is_mos = False

    def spice(self) -> str:
        return f"X{self.name} {' '.join(self.nets)} {self.cell}"

    def as_dict(self) -> dict:
        return {"name": self.name, "cell": self.cell, "nets": list(self.nets), "role": self.role}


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

    def device(self, name: str) -> Device:
        for d in self.devices:
            if d.name == name:
                return d
        raise KeyError(f"{self.name} has no device {name}")

    def nets(self) -> set:
        return {n for d in self.devices
                for n in (d.nets if isinstance(d, Instance) else d.nets.values())}

    def subckt(self, header: str = "") -> str:
        lines = [header.rstrip()] if header else []
        lines.append(f".subckt {self.name} {' '.join(self.ports)}")
        lines += [d.spice() for d in self.devices]
        lines.append(".ends")
        return "\n".join(lines) + "\n"


def read_subckt(text: str, name: str) -> Cell:
    """The cell name of a netlist that Cell.subckt wrote (or signoff's schematic copy)."""
    cell, lines = None, []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    for n, line in enumerate(lines, 1):
        p = line.split()
        if not p or p[0].startswith("*"):
            continue
        if p[0].lower() == ".subckt" and len(p) > 1 and p[1] == name:
            cell = Cell(name, p[2:])
        elif p[0].lower() == ".ends":
            if cell is not None:
                return cell
        elif cell is not None and p[0].upper().startswith("X"):
            model = next((m for m in TERMINALS if m.lower() in (t.lower() for t in p)), None)
            if model is None:
                raise ValueError(f"line {n}: no device the tool knows: {line[:60]}")
            k = [t.lower() for t in p].index(model.lower())
            nets = dict(zip(TERMINALS[model], p[1:k]))
            params = {}
            for t in p[k + 1:]:
                key, _, value = t.partition("=")
                params[key.lower()] = value
            try:
                if model == "npn13G2":
                    dev = Device(p[0][1:], model, nets, nx=int(params.get("nx", 1)))
                else:
                    dev = Device(p[0][1:], model, nets, w_um=_value_um(params["w"]),
                                 l_um=_value_um(params["l"]), ng=int(params.get("ng", 1)))
            except (KeyError, ValueError) as exc:
                raise ValueError(f"line {n}: {p[0]}: {exc}") from exc
            cell.add(dev)
    raise ValueError(f"no subcircuit {name}" if cell is None else f"{name} has no .ends")


def _value_um(text: str) -> float:
    if not text.endswith("u"):
        raise ValueError(f"size {text!r} is not in um")
    return float(text[:-1])
