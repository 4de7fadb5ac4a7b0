import re
from pathlib import Path

import pytest

from measure import netlist

CELLS = """
.subckt pair A B TAIL VSS
xq1 A in_p TAIL VSS npn13G2 Nx=4
xq2 B in_n TAIL VSS npn13G2 Nx=4
+ dtemp=0
xr in_p VSS VSS rppd w=0.5u l=4u
.ends pair
.subckt top OUT VSS
xpair OUT mid tail VSS pair
xq3 VSS OUT emitter VSS npn13G2 Nx=1 ; a follower
.ends top
"""


def test_hierarchical_vce():
    found = netlist.vce_expressions(CELLS, ["xdut out 0 top"])
    assert found == {
        "xdut.xpair.xq1": "v(out)-v(xdut.tail)",
        "xdut.xpair.xq2": "v(xdut.mid)-v(xdut.tail)",
        "xdut.xq3": "v(0)-v(xdut.emitter)",
    }


def test_collector_and_emitter_not_swapped():
    ((_, ports),) = netlist.devices(".subckt one C E VSS\nxq C base E VSS npn13G2\n.ends one", ["xa c e 0 one"])
    assert (ports["c"], ports["e"]) == ("c", "e")


def test_top_instances_skip_subcircuits():
    text = "title\n.subckt inner A\nxq A b c 0 npn13G2\n.ends\nxdut a inner\nr1 a 0 1k\n"
    assert netlist.top_instances(text) == ["xdut a inner"]


@pytest.mark.parametrize("text", [".subckt a X\nxq X y z 0 npn13G2\n", ".ends\n", "+ orphan\n"])
def test_garbled_netlists(text):
    with pytest.raises(netlist.NetlistError):
        netlist.subcircuits(text)


def test_port_count_mismatch():
    with pytest.raises(netlist.NetlistError):
        netlist.devices(CELLS, ["xdut out top"])


def test_no_hbt_is_an_error():
    with pytest.raises(netlist.NetlistError):
        netlist.vce_expressions(".subckt r A B\nxr A B 0 rppd\n.ends r\n", ["xdut a b r"])


# WIRE LOADS

BUFFER = """
.subckt buffer INP INN OUTP OUTN GBUF VSS
xci1 INP base_p cap_cmim w=6.8u l=6.8u
xq1 OUTN base_p tail VSS npn13G2 Nx=8
xq2 OUTP base_n tail VSS npn13G2 Nx=8
xmt tail GBUF VSS VSS sg13_lv_nmos w=580u l=0.3u ng=28
.ends buffer
"""

CORE = """
* core, extracted
.subckt core TP TN OUTP OUTN GBUF VSS
X1 TN xbuffer_base_n cap_cmim l=6.8u w=6.8u
Cw1 OUTP xbuffer_tail 5.8e-15
Cw2 OUTN net_4_2 2.5f
Cw3 xbuffer_tail VSS 63.5e-15
Cw4 TP VSS 20.8e-15
Cw5 TN OUTP 1.7e-15
Cw6 xvco_tail VSS 28e-15
Cw7 GBUF VSS 30e-15
Rfloat0 net_4_2 0 1e15
.ends core
"""

PORTS = {"OUTP": "outp", "OUTN": "outn", "GBUF": "gate_buf", "VSS": "0"}


def test_wire_loads_known_answers():
    loads = netlist.wire_loads(BUFFER + CORE, "xbuffer", PORTS)
    assert loads == [
        ("cw1_xbuffer", "outp", "xbuffer.tail", pytest.approx(5.8e-15)),
        ("cw2_xbuffer", "outn", "0", pytest.approx(2.5e-15)),
        ("cw3_xbuffer", "xbuffer.tail", "0", pytest.approx(63.5e-15)),
        ("cw5_xbuffer", "outp", "0", pytest.approx(1.7e-15)),
        ("cw7_xbuffer", "gate_buf", "0", pytest.approx(30e-15)),
    ]
    totals = netlist.node_totals(loads)
    assert totals["outp"] == pytest.approx(7.5e-15)
    assert totals["outn"] == pytest.approx(2.5e-15)
    assert totals["xbuffer.tail"] == pytest.approx(69.3e-15)
    assert "0" not in totals


def test_wire_loads_follow_the_instance_and_its_nodes():
    ports = {"OUTP": "passive_outp", "OUTN": "passive_outn", "GBUF": "0", "VSS": "0"}
    loads = netlist.wire_loads(BUFFER + CORE, "xbuffer_passive", ports)
    assert [load[:3] for load in loads] == [
        ("cw1_xbuffer_passive", "passive_outp", "xbuffer_passive.tail"),
        ("cw2_xbuffer_passive", "passive_outn", "0"),
        ("cw3_xbuffer_passive", "xbuffer_passive.tail", "0"),
        ("cw5_xbuffer_passive", "passive_outp", "0"),
    ]


def test_wire_loads_written_for_ngspice(tmp_path):
    path = netlist.write_loads(tmp_path / "loads.inc", netlist.wire_loads(BUFFER + CORE, "xbuffer", PORTS))
    lines = path.read_text().splitlines()
    assert lines[0].startswith("*")
    assert lines[1] == "cw1_xbuffer outp xbuffer.tail 5.8e-15"
    assert len(lines) == 6


@pytest.mark.parametrize("text", [
    pytest.param(BUFFER, id="no core"),
    pytest.param(BUFFER + CORE.replace("2.5f", "2.5q"), id="garbled value"),
    pytest.param(BUFFER + CORE.replace("Cw1 OUTP xbuffer_tail 5.8e-15", "Cw1 OUTP xbuffer_tail"), id="no value"),
    pytest.param(BUFFER + CORE.replace("xbuffer_tail VSS", "xbuffer_tial VSS"), id="net not in the schematic"),
    pytest.param(CORE, id="no schematic"),
    pytest.param(BUFFER + "\n".join(line for line in CORE.splitlines() if not line.startswith("C")), id="no capacitor"),
])
def test_wire_loads_refuse_a_bad_netlist(text):
    with pytest.raises(netlist.NetlistError):
        netlist.wire_loads(text, "xbuffer", PORTS)


@pytest.mark.parametrize("ports", [PORTS | {"TP": "inp"}, PORTS | {"OUTX": "outx"}])
def test_wire_loads_refuse_a_bad_mapping(ports):
    with pytest.raises(netlist.NetlistError):
        netlist.wire_loads(BUFFER + CORE, "xbuffer", ports)


# BAND SWITCHES

def test_band_switches_have_odd_finger_counts():
    # an even count gives both outer strips to one bank node
    library = netlist.subcircuits(Path("cells/vco.sp").read_text())
    switches = [line for line in library["vco"][1] if line.split()[0].lower() in ("xmb0", "xmb1")]
    assert len(switches) == 2
    for line in switches:
        fingers = int(re.search(r"\bng=(\d+)", line)[1])
        assert fingers % 2 == 1, line
