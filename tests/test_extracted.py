import os
import re
from pathlib import Path

import numpy as np
import pytest

from measure import core_vco, extracted, netlist, straps
from measure.waves import MeasureError


Strap = straps.Strap
VCO_P = Strap("vco_collector_p", "TP", (("Xvco_xq1", 0),), 3.2e-12, 0.047)
BUFFER_N = Strap("buffer_collector_n", "OUTN", (("Xbuffer_xq1", 0), ("Xbuffer_xq4", 0)), 3.9e-12, 0.061)

NETLIST = """\
* cells for the bench
.subckt lines TP TN VCC
lvco_p VCC TP 35p
Cw0 TP TN 1e-15
.ends lines
.subckt core TP TN OUTP OUTN VCC VSS
X36 TP xvco_band1_p cap_cmim l=8.4u w=8.4u
Xvco_xq1 TP xvco_base_p xvco_tail VSS npn13g2 nx=4
Xvco_xq2 TN xvco_base_n xvco_tail VSS
+ npn13g2 nx=4
Xbuffer_xq1 OUTN xbuffer_base_p xbuffer_tail VSS npn13g2 nx=8
Xbuffer_xq4 OUTN xbuffer_cross_p xbuffer_cross_tail VSS npn13g2 nx=4
* wiring
Cw0 TP TN 6.387e-17
Cw1 TP VSS 1.57424e-15
Cw2 OUTN xbuffer_base_p 2.67e-18
Rfloat0 net_1 0 1e15
.ends core
"""

SECTIONS = {"cap_typ": "1.0", "cap_bcs": "0.9", "cap_wcs": "1.1"}


def corner(folder, section="cap_typ"):
    library = folder / "cornerCAP.lib"
    text = "".join(f".LIB {name}\n.param cap_carea = {value}*1.5E-15\n.param cap_cpara  = {value}\n.ENDL {name}\n\n"
                   for name, value in SECTIONS.items())
    library.write_text(text + ".LIB cap_typ_stat\n.param cap_cpara_norm  = 1.0\n.ENDL cap_typ_stat\n")
    header = folder / "header.spice"
    header.write_text(f"* run\n.lib {folder / 'cornerMOSlv.lib'} mos_tt\n.lib {library} {section}\n.param vdd=1.5\n")
    return header


def prepare(folder, straps=(VCO_P,), section="cap_typ", text=NETLIST, cell="core"):
    source = folder / "cells.spice"
    source.write_text(text)
    return extracted.prepare(source, corner(folder, section), folder, list(straps), cell).read_text().splitlines()


def wires(lines, cell):
    return {words[0]: netlist.number(words[3]) for words in map(str.split, netlist.elements("\n".join(lines), cell))
            if words[0].lower().startswith("cw")}


def test_only_the_terminal_moves(tmp_path):
    lines = prepare(tmp_path)
    added = [line for line in lines if line.lower().startswith(("rstrap_", "lstrap_"))]
    assert len(added) == 2
    assert lines[0].startswith("*") and lines.index(added[0]) == len(lines) - 3
    kept = [line for line in lines[1:] if line not in added]
    changed = [(before, after) for before, after in zip(NETLIST.splitlines(), kept) if before != after]
    assert len(kept) == len(NETLIST.splitlines())
    assert changed == [("Xvco_xq1 TP xvco_base_p xvco_tail VSS npn13g2 nx=4",
                        "Xvco_xq1 strap_vco_collector_p xvco_base_p xvco_tail VSS npn13g2 nx=4")]


def test_strap_is_resistor_then_inductor_with_its_values(tmp_path):
    lines = prepare(tmp_path, straps=(VCO_P, BUFFER_N))
    elements = {words[0]: words[1:] for words in map(str.split, lines) if words[0].lower().startswith(("rstrap_", "lstrap_"))}
    assert elements["rstrap_vco_collector_p"][:2] == ["strap_vco_collector_p", "strap_vco_collector_p_rl"]
    assert elements["lstrap_vco_collector_p"][:2] == ["strap_vco_collector_p_rl", "TP"]
    assert netlist.number(elements["rstrap_vco_collector_p"][2]) == pytest.approx(0.047, rel=1e-9)
    assert netlist.number(elements["lstrap_vco_collector_p"][2]) == pytest.approx(3.2e-12, rel=1e-9)
    assert netlist.number(elements["rstrap_buffer_collector_n"][2]) == pytest.approx(0.061, rel=1e-9)
    assert netlist.number(elements["lstrap_buffer_collector_n"][2]) == pytest.approx(3.9e-12, rel=1e-9)
    moved = [line.split()[:2] for line in lines if line.startswith(("Xbuffer_xq1 ", "Xbuffer_xq4 "))]
    assert moved == [["Xbuffer_xq1", "strap_buffer_collector_n"], ["Xbuffer_xq4", "strap_buffer_collector_n"]]


@pytest.mark.parametrize("section, factor", [("cap_bcs", 0.9), ("cap_wcs", 1.1), ("cap_typ", 1.0)])
def test_wire_capacitance_follows_the_corner(tmp_path, capsys, section, factor):
    lines = prepare(tmp_path, section=section)
    nominal = wires(NETLIST.splitlines(), "core")
    assert wires(lines, "core") == pytest.approx({name: value * factor for name, value in nominal.items()}, rel=1e-6)
    assert wires(lines, "lines") == {"Cw0": 1e-15}
    assert re.search(rf"(?m)^cap_cpara = {factor:g}$", capsys.readouterr().out)


@pytest.mark.parametrize("section, factor", [("cap_bcs", 0.9), ("cap_typ", 1.0), ("cap_wcs", 1.1)])
def test_factor_from_the_kit(tmp_path, section, factor):
    library = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"
    header = tmp_path / "header.spice"
    header.write_text(f".lib {library} {section}\n.param vdd=1.5\n")
    assert extracted.cap_factor(header) == (pytest.approx(factor), section)


@pytest.mark.parametrize("strap", [
    Strap("vco_collector_p", "TN", (("Xvco_xq1", 0),), 3.2e-12, 0.047),
    Strap("vco_collector_p", "TP", (("Xvco_xq1", 1),), 3.2e-12, 0.047),
    Strap("vco_collector_p", "TP", (("Xvco_xq1", 4),), 3.2e-12, 0.047),
    Strap("vco_collector_p", "TP", (("Xvco_xq9", 0),), 3.2e-12, 0.047),
    Strap("vco_collector_p", "TP", (), 3.2e-12, 0.047),
    Strap("vco_collector_p", "TP", (("Xvco_xq1", 0),), 0.0, 0.047),
    Strap("vco_collector_p", "TP", (("Xvco_xq1", 0),), 3.2e-12, float("nan")),
    Strap("vco collector", "TP", (("Xvco_xq1", 0),), 3.2e-12, 0.047),
])
def test_wrong_strap_raises(tmp_path, strap):
    with pytest.raises(MeasureError):
        prepare(tmp_path, straps=(strap,))


def test_terminal_moved_twice_raises(tmp_path):
    with pytest.raises(MeasureError):
        prepare(tmp_path, straps=(VCO_P, Strap("vco_second", "TP", (("Xvco_xq1", 0),), 1e-12, 0.01)))


def test_strap_names_already_in_the_cell_raise(tmp_path):
    with pytest.raises(MeasureError):
        prepare(tmp_path, text=NETLIST.replace("xvco_base_p", "strap_vco_collector_p_rl"))


def test_missing_subcircuit_raises(tmp_path):
    with pytest.raises(MeasureError):
        prepare(tmp_path, cell="vco_core")
    with pytest.raises(MeasureError):
        prepare(tmp_path, text=NETLIST.replace(".ends core\n", ""))


@pytest.mark.parametrize("line", ["Cw3 TP VSS", "Cw3 TP VSS 1.2x", "Cw3 TP VSS 1e-15 m=2", "Cw3 TP VSS -1e-15"])
def test_garbled_wire_capacitor_raises(tmp_path, line):
    with pytest.raises(MeasureError):
        prepare(tmp_path, text=NETLIST.replace("Rfloat0", f"{line}\nRfloat0"))


@pytest.mark.parametrize("header", ["* no models\n.param vdd=1.5\n", ".lib LIBRARY cap_nominal\n",
                                    ".lib LIBRARY cap_typ_stat\n", ".lib LIBRARY cap_bcs\n.lib LIBRARY cap_wcs\n"])
def test_header_without_one_cap_cpara_raises(tmp_path, header):
    library = corner(tmp_path).parent / "cornerCAP.lib"
    path = tmp_path / "other.spice"
    path.write_text(header.replace("LIBRARY", str(library)))
    with pytest.raises(MeasureError):
        extracted.cap_factor(path)


def test_missing_netlist_or_header_raises(tmp_path):
    with pytest.raises(MeasureError):
        extracted.prepare(tmp_path / "absent.spice", corner(tmp_path), tmp_path, [VCO_P])
    (tmp_path / "cells.spice").write_text(NETLIST)
    with pytest.raises(MeasureError):
        extracted.prepare(tmp_path / "cells.spice", tmp_path / "absent_header.spice", tmp_path, [VCO_P])


# PARALLEL FINGERS

FINGERS = """\
.subckt core TP TN VTUNE GP BAND0 VSS
X0 VTUNE GP VTUNE VTUNE sg13_lv_pmos ad=0.19p pd=1.38u as=0.4p ps=2.8u w=1u l=0.5u pre_layout=0
X1 VTUNE GP VTUNE VTUNE sg13_lv_pmos ad=0.19p pd=1.38u as=0 ps=0 w=1u l=0.5u pre_layout=0
X2 VTUNE GP VTUNE VTUNE sg13_lv_pmos ad=0.21p pd=1.5u as=0 ps=0 w=1u l=0.5u pre_layout=0
X3 VTUNE GP VTUNE
+ VTUNE sg13_lv_pmos ad=0.3p pd=2u as=0.2p ps=1.2u w=1u l=0.5u pre_layout=0 m=3
X4 VTUNE GP VTUNE VTUNE sg13_lv_pmos as=0 w=2u l=0.5u pre_layout=0
X5 TP BAND0 VSS VSS sg13_lv_nmos as=0 w=4.6u l=0.13u pre_layout=0
X6 TN BAND0 VSS VSS sg13_lv_nmos as=0 w=4.6u l=0.13u pre_layout=0
X7 TP BAND0 VSS VSS sg13_lv_nmos as=0 w=4.6u l=0.13u pre_layout=0
X8 TP TN VSS VSS npn13g2 nx=4
X9 TP TN VSS VSS npn13g2 nx=4
Cw0 TP TN 1e-15
.ends core
.subckt other A B VSS
X1 A B VSS VSS sg13_lv_nmos as=0 w=1u l=0.13u
X2 A B VSS VSS sg13_lv_nmos as=0 w=1u l=0.13u
.ends other
"""


def devices(lines, cell="core"):
    found = {}
    for line in netlist.elements("\n".join(lines), cell):
        if not line.lower().startswith("x"):
            continue
        name, nodes, model = netlist.instance(line)
        found[name] = (nodes, model, extracted.parameters(line))
    return found


def test_parallel_fingers_become_one_device_with_m(tmp_path, capsys):
    found = devices(prepare(tmp_path, straps=(), text=FINGERS))
    assert sorted(found) == ["X0", "X1", "X4", "X5", "X6", "X8", "X9"]
    # the kit computes the areas of as=0 fingers from w and ng, so they stay as=0 and apart from X0 and X3
    assert found["X1"][2]["m"] == "2" and found["X1"][2]["as"] == "0" and "ad" not in found["X1"][2]
    # X0 and X3 (m=3) carry areas of their own: one device of m=4 with the mean per finger
    x0 = found["X0"][2]
    assert x0["m"] == "4"
    assert netlist.number(x0["as"]) == pytest.approx((0.4e-12 + 3 * 0.2e-12) / 4, rel=1e-5)
    assert netlist.number(x0["ad"]) == pytest.approx((0.19e-12 + 3 * 0.3e-12) / 4, rel=1e-5)
    assert netlist.number(x0["ps"]) == pytest.approx((2.8e-6 + 3 * 1.2e-6) / 4, rel=1e-5)
    assert netlist.number(x0["pd"]) == pytest.approx((1.38e-6 + 3 * 2e-6) / 4, rel=1e-5)
    # another width, other nets and the HBTs stay as they are
    assert "m" not in found["X4"][2] and found["X4"][2]["w"] == "2u"
    assert found["X5"][2]["m"] == "2" and found["X5"][0] == ["TP", "BAND0", "VSS", "VSS"]
    assert "m" not in found["X6"][2]
    assert found["X8"][1] == found["X9"][1] == "npn13g2"
    assert re.search(r"(?m)^\* 6 parallel MOS instances of core written as 3 devices with m$", capsys.readouterr().out)


def test_total_width_and_area_are_kept(tmp_path):
    found = devices(prepare(tmp_path, straps=(), text=FINGERS))
    pmos = [parameters for nodes, model, parameters in found.values() if model == "sg13_lv_pmos" and parameters["w"] == "1u"]
    assert sum(int(parameters.get("m", "1")) for parameters in pmos) == 6
    explicit = [parameters for parameters in pmos if parameters["as"] != "0"]
    assert sum(int(p["m"]) * netlist.number(p["as"]) for p in explicit) == pytest.approx(1.0e-12, rel=1e-5)


def test_fingers_outside_the_cell_stay(tmp_path):
    found = devices(prepare(tmp_path, straps=(), text=FINGERS), "other")
    assert sorted(found) == ["X1", "X2"] and all("m" not in parameters for _, _, parameters in found.values())


@pytest.mark.parametrize("line", ["X10 VTUNE GP VTUNE VTUNE sg13_lv_pmos as=0 w=1u l=0.5u m=0",
                                  "X10 VTUNE GP VTUNE VTUNE sg13_lv_pmos as=0 w=1u l=0.5u m=1.5",
                                  "X10 VTUNE GP VTUNE VTUNE sg13_lv_pmos as=big w=1u l=0.5u",
                                  "X10 VTUNE GP VTUNE sg13_lv_pmos as=0 w=1u l=0.5u",
                                  "X10 VTUNE GP VTUNE VTUNE sg13_lv_pmos as= w=1u l=0.5u"])
def test_garbled_finger_raises(tmp_path, line):
    with pytest.raises(MeasureError):
        prepare(tmp_path, straps=(), text=FINGERS.replace("Cw0", f"{line}\nCw0"))


# CURRENT LAYOUT

def test_current_layout_straps_are_inserted(tmp_path):
    # needs `make gds`, which writes the estimate beside the GDS
    found = straps.read(straps.default_path())
    terminals = {(instance.lower(), index): strap.net.lower() for strap in found for instance, index in strap.terminals}
    assert terminals.get(("xvco_xq1", 0)) == "tp" and terminals.get(("xvco_xq2", 0)) == "tn"

    instances = {}
    for strap in found:
        for instance, index in strap.terminals:
            nodes = instances.setdefault(instance, [f"{instance}_{port}" for port in ("c", "b", "e", "s")])
            nodes[index] = strap.net
    ports = sorted({strap.net for strap in found})
    core = [f".subckt core {' '.join(ports)} VSS", *(f"{name} {' '.join(nodes)} npn13g2 nx=4" for name, nodes in instances.items()),
            f"Cw0 {ports[0]} VSS 1e-15", ".ends core"]
    lines = prepare(tmp_path, straps=found, text="\n".join(core) + "\n")

    values = {words[0].lower(): netlist.number(words[3]) for words in map(str.split, lines) if words[0].lower().startswith(("rstrap_", "lstrap_"))}
    assert len(values) == 2 * len(found)
    for strap in found:
        assert values[f"rstrap_{strap.name}"] == pytest.approx(strap.resistance, rel=1e-5)
        assert values[f"lstrap_{strap.name}"] == pytest.approx(strap.inductance, rel=1e-5)


# CORE BENCH

def core_table(frequency=38.5e9, vco=0.44, out=0.40, growth=0.0):
    time = np.arange(0, core_vco.STOP + 1e-12, 0.25e-12)
    swing = vco * (1 + growth * (time - core_vco.START) / (core_vco.STOP - core_vco.START))
    phase = 2 * np.pi * frequency * time
    return {"time": time, "v(tp)": 1.5 + swing / 2 * np.sin(phase), "v(tn)": 1.5 - swing / 2 * np.sin(phase),
            "v(outp)": 1.5 + out / 2 * np.cos(phase), "v(outn)": 1.5 - out / 2 * np.cos(phase)}


def test_core_figures_known_answers():
    found = core_vco.figures(core_table())
    assert found["f_ghz"] == pytest.approx(38.5, rel=1e-4)
    assert found["vco_amp_mv"] == pytest.approx(440, rel=1e-3)
    assert found["out_amp_mv"] == pytest.approx(400, rel=1e-3)


@pytest.mark.parametrize("growth", [0.05, -0.05])
def test_core_swing_still_moving_raises(growth):
    with pytest.raises(MeasureError):
        core_vco.figures(core_table(growth=growth))


def test_core_window_under_forty_cycles_raises():
    with pytest.raises(MeasureError):
        core_vco.figures(core_table(), start=3.0e-9, stop=3.9e-9)


def test_core_missing_probe_raises():
    table = core_table()
    del table["v(outn)"]
    with pytest.raises(MeasureError):
        core_vco.figures(table)


def rails(vcc, vddl):
    time = np.linspace(0, 4e-9, 101)
    return {"time": time, "v(vcc)": np.full_like(time, vcc), "v(vddl)": np.full_like(time, vddl)}


def test_core_supplies_match_the_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.425\n.param vdiv=2.375\n.param vlogic=1.14\n")
    assert core_vco.supplies(rails(1.425, 1.14), header) == pytest.approx({"vcc_v": 1.425, "vddl_v": 1.14})
    with pytest.raises(MeasureError):
        core_vco.supplies(rails(1.14, 1.425), header)
    with pytest.raises(MeasureError):
        core_vco.supplies({"time": np.linspace(0, 1e-9, 11), "v(vcc)": np.full(11, 1.425)}, header)
