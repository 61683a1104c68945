"""The conveyor's device list (architecture section 3.1): ports of each variant, the
translinear loop, the collector chains (design review DR2, DR10, DR16) and the cascoded
outputs."""
import pytest

from arraysizer.sizing import topology
from arraysizer.netlist import Device

SIZES = {
    "nmos": {"w_um": 30.0, "l_um": 2.0, "ng": 3},
    "nmos_cascode": {"w_um": 160.0, "l_um": 0.5, "ng": 8},
    "nmos_bias": {"w_um": 6.2, "l_um": 2.0, "ng": 1},
    "pmos": {"w_um": 20.0, "l_um": 1.0, "ng": 2},
    "pmos_cascode": {"w_um": 30.0, "l_um": 0.5, "ng": 3},
    "pmos_bias": {"w_um": 9.45, "l_um": 2.0, "ng": 1},
    "pmos_stack": {"w_um": 20.0, "l_um": 1.0, "ng": 2},
    "q1_cascode": {"w_um": 160.0, "l_um": 0.5, "ng": 8},
}


def _cell(name="exccii"):
    return topology.build(SIZES, topology.VARIANTS[name], name)


def _on(cell, net):
    return [d for d in cell.devices if net in d.nets.values()]


def test_ports_of_each_variant():
    assert _cell().ports == ["Y", "X1", "X2", "Z1P", "Z1N", "Z2P", "Z2N", "IB", "VDD", "VSS"]
    assert _cell("exccii_zplus").ports == ["Y", "X1", "Z1P", "IB", "VDD", "VSS"]
    assert _cell("exccii_zminus").ports == ["Y", "X1", "Z1N", "IB", "VDD", "VSS"]


@pytest.mark.parametrize("name", list(topology.VARIANTS))
def test_every_port_reaches_a_device(name):
    cell = _cell(name)
    assert set(cell.ports) <= cell.nets()


def test_translinear_loop_tops_out_one_vbe_above_y():
    # Vx = Vy - Vbe1 + Vbe2 + Vbe3 - Vbe4 is zero when I1 I4 / A4 = I2 I3: Q4 has twice the
    # emitter area of Q1, Q2 and Q3 and carries 2 IB.
    cell = _cell()
    d = {x.name: x for x in cell.devices}
    assert (d["Q1"].nx, d["Q2"].nx, d["Q3"].nx) == (1, 1, 1)
    assert d["Q41"].nx == d["Q42"].nx == 2
    assert d["Q1"].nets["b"] == "Y" and d["Q41"].nets["e"] == "X1"
    assert d["Q41"].nets["b"] == d["Q3"].nets["c"] == d["Q3"].nets["b"] == "B4"
    # No diode above the loop top: B4 is no HBT's emitter.
    assert not [q for q in cell.devices if q.model == "npn13G2" and q.nets["e"] == "B4"]
    assert d["MPSC"].model == "sg13_hv_pmos" and d["MPSC"].nets["d"] == "B4"
    assert d["MPS"].nets["d"] == d["MPSC"].nets["s"] and d["MPS"].nets["s"] == "VDD"


def test_collector_chains_are_cascoded_from_the_emitter_side():
    cell = _cell()
    for q in (x for x in cell.devices if x.model == "npn13G2" and x.nets["c"] != x.nets["b"]):
        others = [m for m in _on(cell, q.nets["c"]) if m is not q]
        cascodes = [m for m in others if m.nets["s"] == q.nets["c"]]
        assert cascodes, f"{q.name}: no cascode on its collector"
        for m in cascodes:
            assert m.nets["g"] != "VDD", f"{m.name}: cascode gate on VDD"
        if q.name == "Q1":
            # DR10: an hv nmos cascode to VDD, its gate at the loop top (DR21).
            assert [(m.model, m.nets["g"], m.nets["d"]) for m in others] == \
                [("sg13_hv_nmos", "B4", "VDD")]
        else:
            # DR16: Q4's collector is folded: a pmos source feeds it, a pmos cascode gated
            # by Q4's own emitter carries the signal down.
            x = q.nets["e"]
            kinds = sorted((m.model, m.nets["g"], m.nets["s"]) for m in others)
            assert kinds == sorted([("sg13_hv_pmos", "PBC", "VDD"),
                                    ("sg13_hv_pmos", x, q.nets["c"])]), q.name


def test_no_hbt_is_stacked_on_another():
    cell = _cell()
    hbts = [x for x in cell.devices if x.model == "npn13G2"]
    for q in hbts:
        assert not [p for p in hbts if p is not q and p.nets["e"] == q.nets["c"]
                    and q.nets["c"] != q.nets["b"]], q.name


def test_every_z_output_is_cascoded_on_both_sides():
    for name in topology.VARIANTS:
        cell = _cell(name)
        for z in (p for p in cell.ports if p.startswith("Z")):
            drains = [m for m in _on(cell, z) if m.nets.get("d") == z]
            assert {m.model for m in drains} == {"sg13_hv_nmos", "sg13_hv_pmos"}, z
            for m in drains:
                assert m.nets["s"] not in ("VDD", "VSS"), f"{z}: {m.name} is not a cascode"


def test_every_ib_gated_nmos_shares_one_length():
    cell = _cell()
    gated = [m for m in cell.devices if m.is_mos and m.nets["g"] == "IB"]
    assert len(gated) >= 6
    assert len({m.l_um for m in gated}) == 1


def test_replica_tags_drop_the_x_index():
    out = topology.VARIANTS["exccii"]
    assert topology.replica_tag("MXC2", out) == "MXC"
    assert topology.replica_tag("Q41", out) == "Q4"
    assert topology.replica_tag("MC1", out) == "MC1"      # not an X branch device
    assert topology.replica_tag("MP0", out) == "MP0"


def test_bad_outputs_fail():
    with pytest.raises(ValueError, match="outputs must give"):
        topology.build(SIZES, {"1": "Q"})
    with pytest.raises(ValueError, match="outputs must give"):
        topology.build(SIZES, {})


def test_bad_device_fails():
    with pytest.raises(ValueError, match="no net for terminal"):
        Device("Q9", "npn13G2", {"c": "a", "b": "b"})
    with pytest.raises(ValueError, match="bad MOS size"):
        Device("M9", "sg13_hv_nmos", {"d": "a", "g": "b", "s": "c", "b": "d"}, w_um=0, l_um=1)


def test_a_written_cell_reads_back_the_same():
    from arraysizer.netlist import read_subckt
    cell = _cell("exccii_zminus")
    again = read_subckt(cell.subckt("* made here"), "exccii_zminus")
    assert again.ports == cell.ports
    assert [d.as_dict() | {"role": ""} for d in again.devices] == \
        [d.as_dict() | {"role": ""} for d in cell.devices]


@pytest.mark.parametrize("text, says", [
    (".subckt c A VSS\nXM1 A A VSS VSS sg13_lv_nmos w=1u l=1u\n.ends\n", "no device the tool knows"),
    (".subckt c A VSS\nXM1 A A VSS VSS sg13_hv_nmos w=1 l=1u\n.ends\n", "not in um"),
    (".subckt c A VSS\nXM1 A A VSS VSS sg13_hv_nmos w=1u l=1u\n", "has no .ends"),
    (".subckt d A VSS\n.ends\n", "no subcircuit c")])
def test_a_garbled_netlist_fails_to_read(text, says):
    from arraysizer.netlist import read_subckt
    with pytest.raises(ValueError, match=says):
        read_subckt(text, "c")



def test_each_z_cancellation_is_built_of_replicas_of_the_fold_source_and_the_x_sink():
    d = {x.name: x for x in _cell().devices}
    size = lambda name: (d[name].model, d[name].w_um, d[name].l_um, d[name].ng, d[name].nets["g"])
    # Z+: the fold source's replica sources into Z, the X sink's replica sinks from it
    assert size("MPK1") == size("MPF1") and d["MPKC1"].nets["d"] == "Z1P"
    assert size("MXK1") == size("MX1") and d["MXKC1"].nets["d"] == "Z1P"
    assert d["MPKC1"].nets["g"] == d["MFC1"].nets["g"] == "X1"
    # Z-: a replica fold at half scale into a diode, copied twice by the cancel sink
    assert d["MPR1"].w_um * 2 == d["MPF1"].w_um and d["MXR1"].w_um * 2 == d["MX1"].w_um
    assert d["MNR1"].nets["g"] == d["MNRC1"].nets["d"] == d["MNK1"].nets["g"] == "DR1"
    assert d["MNK1"].w_um == 2 * d["MNR1"].w_um and d["MNKC1"].nets["d"] == "Z1N"
