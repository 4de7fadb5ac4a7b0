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
