"""The conveyor's device list (architecture section 3.1): ports, the translinear loop,
and the collector cascodes (design review DR2 and DR10)."""
from arraysizer.sizing import exccii, topology


def _cell():
    return topology.build(exccii.sizes_for(80.0))


def test_ports_are_the_specified_ten():
    assert _cell().ports == ["Y", "X1", "X2", "Z1P", "Z1N", "Z2P", "Z2N", "IB", "VDD", "VSS"]


def test_every_port_reaches_a_device():
    cell = _cell()
    assert set(cell.ports) <= cell.nets()


def test_translinear_loop_areas():
    # Vx = Vy - Vbe1 + Vbe2 + Vbe3 - Vbe4 is zero when I1 I4 / A4 = I2 I3: Q4 has twice the
    # emitter area of Q1, Q2, Q3 and carries 2 IB.
    d = {x.name: x for x in _cell().devices}
    assert (d["Q1"].nx, d["Q2"].nx, d["Q3"].nx) == (1, 1, 1)
    assert d["Q41"].nx == d["Q42"].nx == 2
    assert d["Q1"].nets["b"] == "Y" and d["Q41"].nets["e"] == "X1" and d["Q42"].nets["e"] == "X2"
    assert d["Q41"].nets["b"] == d["Q3"].nets["c"] == d["Q3"].nets["b"]


def test_every_hbt_collector_to_vdd_has_an_hv_nmos_cascode_gated_from_the_emitter_side():
    cell = _cell()
    for q in (x for x in cell.devices if x.model == "npn13G2"):
        c = q.nets["c"]
        if c == q.nets["b"]:
            continue  # diode-connected: VCE = VBE
        on_c = [x for x in cell.devices if x is not q and c in x.nets.values()]
        assert len(on_c) == 1, f"{q.name}: collector net {c} has {len(on_c)} other devices"
        m = on_c[0]
        assert m.model == "sg13_hv_nmos" and m.nets["s"] == c, f"{q.name}: no hv nmos cascode"
        assert m.nets["g"] in ("B4", "B5"), f"{m.name}: gate on {m.nets['g']}, not the stack"
        assert m.nets["g"] != "VDD"


def test_bad_device_fails():
    import pytest
    from arraysizer.sizing.netlist import Device
    with pytest.raises(ValueError, match="no net for terminal"):
        Device("Q9", "npn13G2", {"c": "a", "b": "b"})
    with pytest.raises(ValueError, match="bad MOS size"):
        Device("M9", "sg13_hv_nmos", {"d": "a", "g": "b", "s": "c", "b": "d"}, w_um=0, l_um=1)
