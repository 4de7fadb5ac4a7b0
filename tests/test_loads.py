from pathlib import Path

import pytest

from measure import lock, netlist, ringdown, spice

COPIES = [
    pytest.param(lock.BENCH, "xbuffer", lock.PORTS, id="lock"),
    pytest.param(ringdown.BENCH, "xbuffer", ringdown.PORTS["xbuffer"], id="ringdown"),
    pytest.param(ringdown.BENCH, "xbuffer_passive", ringdown.PORTS["xbuffer_passive"], id="ringdown reference"),
]


def connections(text, line):
    """{port: node} of one instance line, lower case."""
    name, nodes, cell = netlist.instance(line)
    ports = netlist.subcircuits(text)[cell.lower()][0]
    return {port.lower(): node.lower() for port, node in zip(ports, nodes)}


@pytest.mark.parametrize("bench, name, ports", COPIES)
def test_ports_follow_the_bench(bench, name, ports):
    cells = netlist.read("cells/core.sp", "cells/buffer.sp")
    (line,) = [line for line in netlist.top_instances(Path(bench).read_text()) if line.split()[0].lower() == name]
    on_bench = connections(cells, line)
    (inside,) = [line for line in netlist.subcircuits(cells)["core"][1] if line.split()[0].lower() == "xbuffer"]
    # buffer port of each core net, TP and TN being the tank's
    in_core = {net: port for port, net in connections(cells, inside).items() if net not in netlist.TANK}
    assert {port.lower(): node for port, node in ports.items()} == {net: on_bench[port] for net, port in in_core.items()}


@pytest.mark.parametrize("module", [lock, ringdown])
def test_loads_reach_the_deck(tmp_path, module):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n.param vdd=1.5\n.param vdiv=2.5\n.param vlogic=1.2\n")
    loads = tmp_path / module.LOADS
    deck = spice.compose(module.BENCH, header, tmp_path / "cells.spice", saves=["v(outp)"], control=["run"],
                         replace={module.LOADS: loads})
    assert f".include {loads}" in deck.splitlines()
