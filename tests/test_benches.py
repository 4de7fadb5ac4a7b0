import math

import numpy as np
import pytest

from measure import chain, spice, lock, phase_noise, startup, sweep, waves


# LOCK SEARCH

@pytest.mark.parametrize("edge", [430e6, 1730e6])
def test_lock_edge_bisection(edge):
    found = lock.edge(lambda offset: offset <= edge)
    assert edge - lock.RESOLUTION <= found <= edge


def test_lock_edge_limits():
    assert lock.edge(lambda offset: True) == lock.REACH
    assert lock.edge(lambda offset: False) == 0.0


def test_lock_search_tries_the_reach_first():
    tried = []
    lock.edge(lambda offset: tried.append(offset) or offset <= 1730e6)
    assert tried == [2000e6, 0.0, 1000e6, 1500e6, 1750e6]
    tried.clear()
    assert lock.edge(lambda offset: tried.append(offset) or True) == lock.REACH
    assert tried == [2000e6]


# WHOLE CIRCUIT

def counter_table(count, done=True):
    time = np.linspace(0, chain.DISABLE + chain.WATCH, 501)
    table = {"time": time}
    for bit in range(14):
        table[f"v(count{bit})"] = np.full_like(time, 1.2 if count >> bit & 1 else 0.0)
    table["v(done)"] = np.where(time > chain.READ_AT - 3e-9, 1.2 if done else 0.0, 0.0)
    return table


@pytest.mark.parametrize("count", [7, 8, 7700, 16383])
def test_count_decoded_lsb_first(count):
    assert chain.count_at(counter_table(count), chain.READ_AT, 0.6) == count


def test_done_read_after_it_rises():
    assert chain.level(counter_table(7), "done", chain.READ_AT, 0.6)
    assert not chain.level(counter_table(7, done=False), "done", chain.READ_AT, 0.6)


def test_power_from_supply_currents():
    time = np.linspace(0, 40e-9, 401)
    table = {"time": time}
    for source, node, volts, amps in (("vcc", "vcc", 1.5, 0.02), ("vdivider", "vdiv", 2.5, 0.026), ("vlogic", "vddl", 1.2, 0.001)):
        table[f"v({node})"] = np.full_like(time, volts)
        table[f"i({source})"] = np.full_like(time, -amps)
    assert chain.power_mw(table, *chain.POWER) == pytest.approx(30 + 65 + 1.2)


# START-UP

def test_t90_from_enable_edge():
    time = np.arange(0, 10e-9, 0.25e-12)
    enable = np.where(time > 1e-9, 1.2, 0.0)
    growth = 1 - np.exp(-np.clip(time - 2e-9, 0, None) / 0.5e-9)
    tank = 0.5 * growth * np.sin(2 * np.pi * 38.5e9 * time)
    table = {"time": time, "v(en)": enable, "v(tank_p)": tank / 2, "v(tank_n)": -tank / 2}
    # 1 ns of delay after the edge, then 0.5 ns ln 10 of growth
    assert startup.t90_ns(table) == pytest.approx(1 + 0.5 * math.log(10), rel=0.03)


def test_t90_needs_one_enable_edge():
    time = np.arange(0, 10e-9, 0.25e-12)
    table = {"time": time, "v(en)": np.zeros_like(time), "v(tank_p)": np.sin(2e10 * time), "v(tank_n)": 0 * time}
    with pytest.raises(waves.MeasureError):
        startup.t90_ns(table)


# PHASE NOISE

def test_resonance_of_parallel_tank():
    frequency = np.linspace(30e9, 46e9, 1601)
    resistance, quality, centre = 250.0, 8.0, 38.5e9
    impedance = resistance / np.abs(1 + 1j * quality * (frequency / centre - centre / frequency))
    found = phase_noise.resonance(frequency, impedance)
    assert found[0] == pytest.approx(centre, rel=1e-3)
    assert found[1] == pytest.approx(resistance, rel=1e-3)
    assert found[2] == pytest.approx(quality, rel=0.02)


def test_resonance_needs_both_edges():
    frequency = np.linspace(30e9, 46e9, 11)
    with pytest.raises(waves.MeasureError):
        phase_noise.resonance(frequency, np.linspace(1, 2, 11))


def test_leeson_known_value():
    kelvin, resistance = 300.0, 250.0
    noise = 2 * 4 * phase_noise.BOLTZMANN * kelvin * resistance
    value, factor = phase_noise.leeson_dbc(38.5e9, 0.5, resistance, 10.0, noise, kelvin)
    assert factor == pytest.approx(2.0)
    power = 0.25 / (2 * resistance)
    expected = 10 * math.log10(2 * 2 * phase_noise.BOLTZMANN * kelvin / power * (1 + (38.5e9 / (2 * 10 * 1e6)) ** 2))
    assert value == pytest.approx(expected)
    # double the amplitude buys 6 dB, double the Q about 6 dB
    assert phase_noise.leeson_dbc(38.5e9, 1.0, resistance, 10.0, noise, kelvin)[0] == pytest.approx(value - 6.02, abs=0.01)
    assert phase_noise.leeson_dbc(38.5e9, 0.5, resistance, 20.0, noise, kelvin)[0] == pytest.approx(value - 6.02, abs=0.01)


def test_leeson_rejects_nonsense():
    with pytest.raises(waves.MeasureError):
        phase_noise.leeson_dbc(38.5e9, 0.0, 250.0, 10.0, 1e-17, 300.0)


# SWEEP

def test_worst_vce_in_both_orders():
    vce = {"xdut.xq1": "v(a)-v(b)", "xdut.xq2": "v(c)-v(d)"}
    assert sweep.worst_vce("vce_0 = 1.52\nvce_1 = 1.58\n", vce) == (1.58, "xdut.xq2")
    assert sweep.worst_vce("vce_0 = 1.58\nvce_1 = 1.52\n", vce) == (1.58, "xdut.xq1")


def test_worst_vce_needs_every_device():
    with pytest.raises(waves.MeasureError):
        sweep.worst_vce("vce_0 = 1.52\n", {"xdut.xq1": "v(a)-v(b)", "xdut.xq2": "v(c)-v(d)"})


def test_vce_saves_each_node_once():
    vce = {"x1": "v(a)-v(b)", "x2": "v(a)-v(c)"}
    assert sweep.vce_saves(vce) == ["v(a)", "v(b)", "v(c)"]
    assert sweep.vce_control(vce) == ["let vce_0 = vecmax(v(a)-v(b))", "print vce_0", "let vce_1 = vecmax(v(a)-v(c))", "print vce_1"]
    assert sweep.vce_control(vce, 2.5e-9) == ["let vce_wave_0 = v(a)-v(b)", "meas tran vce_0 max vce_wave_0 from=2.5e-09",
                                              "let vce_wave_1 = v(a)-v(c)", "meas tran vce_1 max vce_wave_1 from=2.5e-09"]
    assert spice.printed("vce_1               =  1.543e+00 at=  3.1e-09\n", "vce_1") == 1.543


def stair_table(frequencies, amplitude=0.5, output=0.4472, slip=0.0, third=0.0, kick=0.0):
    """VCO and buffer sines whose frequency steps at each stair's end; slip adds a beat to the output,
    third a third harmonic and kick a gate offset that decays with 1 ns after each step."""
    ends = np.array(sweep.ends())
    time = np.arange(0, ends[-1] + 0.25e-12, 0.25e-12)
    stair = np.minimum(np.searchsorted(ends, time), 6)
    frequency = np.array(frequencies)[stair]
    phase = 2 * np.pi * np.cumsum(frequency) * 0.25e-12
    tune = 0.2 * stair
    vco = amplitude * np.sin(phase)
    out = output * np.sin(phase + 1.0 + 2 * np.pi * slip * time) + third * np.sin(3 * phase)
    since = time - np.concatenate(([0.0], ends))[stair]
    gate = 1.2 + kick * np.exp(-since / 1e-9) * (stair > 0) + 0.4 * np.sin(phase)
    return {"time": time, "v(tank_p)": vco / 2, "v(tank_n)": -vco / 2, "v(outp)": out / 2, "v(outn)": -out / 2, "v(vtune)": tune,
            "v(vvar)": np.full_like(time, 1.2), "v(gate_p)": gate, "v(gate_n)": gate}


LEVELS = [0.2 * step for step in range(7)]


def test_stairs_known_answers():
    frequencies = [38.0e9 + 0.25e9 * step for step in range(7)]
    rows = sweep.stairs(stair_table(frequencies), LEVELS)
    assert [row["f_ghz"] for row in rows] == pytest.approx([f / 1e9 for f in frequencies], rel=2e-4)
    assert [row["vtune"] for row in rows] == pytest.approx([0.2 * step for step in range(7)], abs=0.01)
    assert all(row["vco_amp_mv"] == pytest.approx(500, rel=0.01) for row in rows)
    assert all(row["pout_dbm"] == pytest.approx(0.0, abs=0.05) for row in rows)
    assert all(row["drift_deg"] < 1 for row in rows)


def test_stairs_power_is_the_fundamental():
    rows = sweep.stairs(stair_table([38.5e9] * 7, output=0.8944, third=0.15), LEVELS)
    assert all(row["pout_dbm"] == pytest.approx(6.02, abs=0.02) for row in rows)


def test_stairs_see_a_beating_output():
    rows = sweep.stairs(stair_table([38.5e9] * 7, slip=100e6), LEVELS)
    # 100 MHz of beat slips 0.1 cycle a ns, over the drive edges of the window less about two cycles
    assert all(row["drift_deg"] == pytest.approx(36 * (sweep.MEASURE - 2 / 38.5e9) / 1e-9, rel=0.1) for row in rows)


def test_stair_residue_of_a_decaying_gate_kick():
    # 0.6 V decaying with 1 ns, averaged over the three whole cycles that end within a cycle
    # before each window opens
    rows = sweep.stairs(stair_table([38.5e9] * 7, kick=0.6), LEVELS, gates=["gate_p", "gate_n"])
    span = 3 / 38.5e9
    expected = [0.6 * 1e-9 * (math.exp(-(opens - span) / 1e-9) - math.exp(-opens / 1e-9)) / span / 1.2
                for opens in np.array(sweep.STAIRS) - sweep.MEASURE - 0.5 / 38.5e9]
    assert rows[0]["gate_residue"] < 1e-4
    assert [row["gate_residue"] for row in rows[1:]] == pytest.approx(expected, rel=0.03)
    assert all(row["tune_residue"] < 1e-3 for row in rows)
    # the gate peaks at 1.2 V and its 0.4 V swing against the well at 0 V, then at each step
    # with the whole kick on a well 0.2 V higher
    assert rows[0]["oxide_v"] == pytest.approx(1.6, abs=0.01)
    assert rows[3]["oxide_v"] == pytest.approx(1.6 + 0.6 - 0.6, abs=0.02)


@pytest.mark.parametrize("order", [1, -1])
def test_worse_test_state_in_either_order(order):
    # TEST high covers 37.6 to 39.4 GHz and TEST low 37.8 to 39.2 GHz, then the other way round
    spans = [(37.6, 39.4), (37.8, 39.2)][::order]
    assert sweep.worse_span(spans) == (37.8, 39.2)
    assert sweep.worse_span([(37.6, 39.2), (37.8, 39.4)][::order]) == (37.8, 39.2)
    with pytest.raises(waves.MeasureError):
        sweep.worse_span([])


def test_stair_residue_of_a_late_vtune():
    table = stair_table([38.5e9] * 7)
    table["v(vtune)"] = table["v(vtune)"] - 0.01
    rows = sweep.stairs(table, LEVELS, gates=["gate_p"])
    # 10 mV short is 5 % of the first 0.2 V step and 1/120 of 1.2 V
    assert rows[0]["tune_residue"] == pytest.approx(0.05, rel=0.01)
    assert rows[6]["tune_residue"] == pytest.approx(0.01 / 1.2, rel=0.01)


def test_stairs_need_their_gate_columns():
    table = stair_table([38.5e9] * 7)
    del table["v(gate_n)"]
    with pytest.raises(KeyError):
        sweep.stairs(table, LEVELS, gates=["gate_p", "gate_n"])


def slope_points(first, second):
    points = []
    for band, frequencies in ((0, first), (1, second)):
        points += [{"band": band, "test": 1, "vtune": 0.2 * step, "f_ghz": frequency} for step, frequency in enumerate(frequencies)]
    return points


def test_least_slope_in_both_orders():
    rising, folding = [38.0, 38.2, 38.4], [39.0, 39.3, 39.28]
    assert sweep.least_slope(slope_points(rising, folding)) == (pytest.approx(-0.1), "band 1, TEST 1, VTUNE 0.20 to 0.40 V")
    assert sweep.least_slope(slope_points(folding, rising)) == (pytest.approx(-0.1), "band 0, TEST 1, VTUNE 0.20 to 0.40 V")
    assert sweep.least_slope(slope_points(rising, [39.0, 39.5, 40.0]))[0] == pytest.approx(1.0)


def test_least_slope_needs_two_stairs():
    with pytest.raises(waves.MeasureError):
        sweep.least_slope([{"band": 0, "test": 1, "vtune": 0.0, "f_ghz": 38.0}])


def test_in_band_codes():
    points = slope_points([37.0, 37.5, 38.1], [39.5, 40.0, 40.5]) + [{"band": 2, "test": 1, "vtune": 0.0, "f_ghz": 38.5}]
    points += [{"band": 3, "test": 1, "vtune": v, "f_ghz": f} for v, f in ((0.0, 37.9), (0.2, 39.1))]
    assert sweep.in_band_codes(points) == [0, 2, 3]


def test_step_correction_grows_as_frequency_squared():
    assert sweep.corrected(38.5, 1.004, 38.5) == pytest.approx(38.654)
    assert sweep.corrected(2 * 38.5, 1.004, 38.5) == pytest.approx(77.0 * 1.016)
    assert sweep.corrected(38.5, 1.0, 38.5) == 38.5


def chain_table(count, done=True, carrier=38.5e9, ratio=128):
    time = np.arange(0, chain.DISABLE + chain.WATCH, 0.5e-12)
    table = counter_table(count, done)
    table = {name: np.interp(time, table["time"], values) for name, values in table.items() if name != "time"} | {"time": time}
    vco = 0.8 * np.sin(2 * np.pi * carrier * time)
    table |= {"v(xdut.tank_p)": vco / 2, "v(xdut.tank_n)": -vco / 2, "v(outp)": 0.4 * np.sin(2 * np.pi * carrier * time + 1),
              "v(outn)": -0.4 * np.sin(2 * np.pi * carrier * time + 1)}
    table["v(divout)"] = np.where(np.sin(2 * np.pi * carrier / ratio * time) > 0, 1.2, 0.0)
    ref = (time - chain.REF_FIRST) % chain.REF_PERIOD < chain.REF_PERIOD / 2
    table["v(ref)"] = np.where(ref & (time > chain.REF_FIRST), 1.2, 0.0)
    for source, node in chain.SUPPLIES.items():
        table[f"v({node})"] = np.full_like(time, 1.2 if node == "vddl" else 1.5)
        table[f"i({source})"] = np.full_like(time, -0.01)
    return table


def test_chain_figures_known_answers():
    found = chain.figures(chain_table(8))
    assert found["fout_ghz"] == pytest.approx(38.5, rel=1e-4)
    assert found["fdiv_mhz"] == pytest.approx(38.5e3 / 128, rel=1e-3)
    assert found["divide_ratio"] == pytest.approx(128, rel=1e-4)
    # 300.8 MHz over one 25 ns period of REF is 7.52 counts
    assert found["count_expected"] == pytest.approx(7.52, abs=0.01)
    assert found["count_error"] == pytest.approx(0.48, abs=0.01)
    assert found["locked"] == 1 and found["done"] == 1


def test_chain_count_follows_the_carrier_not_divout():
    # a divider at /64 counts twice as fast, and both figures must show it
    found = chain.figures(chain_table(15, ratio=64))
    assert found["count_expected"] == pytest.approx(7.52, abs=0.01)
    assert found["count_error"] > 1
    assert found["divide_ratio"] == pytest.approx(64, rel=1e-3)


@pytest.mark.parametrize("ratio", [34, 256])
def test_chain_wrong_ratio_leaves_the_limits(ratio):
    found = chain.figures(chain_table(8, ratio=ratio))
    assert abs(found["divide_ratio"] / 128 - 1) > 0.001


def test_chain_without_done_has_no_count_error():
    assert math.isnan(chain.figures(chain_table(8, done=False))["count_error"])


def test_chain_needs_two_ref_edges():
    table = chain_table(8)
    table["v(ref)"] = np.zeros_like(table["time"])
    with pytest.raises(waves.MeasureError):
        chain.figures(table)


# TAILS

SCHEMATIC = """
.subckt vco TP TN GTAIL VSS
xq1 TP base_p tail VSS npn13G2 Nx=4
xq2 TN base_n tail VSS npn13G2 Nx=4
xmt tail GTAIL VSS VSS sg13_lv_nmos w=245u l=0.3u ng=49 ad=66p as=66p pd=294u ps=294u
xmv1 VSS gate_p VSS VSS sg13_lv_pmos w=24u l=0.5u ng=24 ad=5.5p as=5.5p pd=53u ps=53u
.ends vco
.subckt core TP TN GVCO VSS
xvco TP TN GVCO VSS vco
.ends core
.subckt erdilb TP TN GVCO VSS
xcore TP TN GVCO VSS core
.ends erdilb
"""

EXTRACTED = """
.subckt core TP TN GVCO VSS
x3 TP xvco_base_p xvco_tail VSS npn13G2 nx=4
x4 TN xvco_base_n xvco_tail VSS npn13G2 nx=4
x17 xvco_tail GVCO VSS VSS sg13_lv_nmos w=122.5u l=0.3u ng=24
x18 VSS GVCO xvco_tail VSS sg13_lv_nmos w=122.5u l=0.3u ng=25
.ends core
.subckt erdilb TP TN GVCO VSS
xcore TP TN GVCO VSS core
.ends erdilb
"""

TOP = ["xdut tp tn gvco 0 erdilb"]


def test_tail_found_in_the_schematic():
    assert sweep.tail_net(SCHEMATIC, TOP, "xdut.xcore.xvco.tail") == ("xdut.xcore.xvco.tail", ["n.xdut.xcore.xvco.xmt.nsg13_lv_nmos"])


def test_tail_found_in_a_flat_extraction():
    net, devices = sweep.tail_net(EXTRACTED, TOP, "xdut.xcore.xvco.tail")
    assert net == "xdut.xcore.xvco_tail"
    assert devices == ["n.xdut.xcore.x17.nsg13_lv_nmos", "n.xdut.xcore.x18.nsg13_lv_nmos"]


@pytest.mark.parametrize("path", ["xdut.xcore.xvco.tailx", "xdut.xcore.xbuffer.tail", "xdut.xcore.xvco.base_p"])
def test_tail_not_found_fails(path):
    with pytest.raises(waves.MeasureError):
        sweep.tail_net(SCHEMATIC, TOP, path)


def tail_table(margins, current=5e-3, devices=("n.a", "n.b")):
    time = np.linspace(0, 10e-9, 201)
    table = {"time": time, "v(tail)": np.full_like(time, 0.3)}
    for device, margin in zip(devices, margins):
        table[f"@{device}[ids]"] = np.full_like(time, current / len(devices))
        table[f"@{device}[vds]"] = 0.3 + 0.01 * np.sin(2 * np.pi * 77e9 * time)
        table[f"@{device}[vdss]"] = np.full_like(time, 0.3 - 0.05 - margin)
    return table


@pytest.mark.parametrize("margins", [(0.02, 0.04), (0.04, 0.02)])
def test_tail_figures_take_the_worst_device(margins):
    found = sweep.tail_figures(tail_table(margins), {"vco": ("tail", ["n.a", "n.b"])}, 2e-9, 8e-9)
    assert found["vco_tail_v"] == pytest.approx(0.3)
    assert found["vco_tail_ma"] == pytest.approx(5.0)
    assert found["vco_margin_mv"] == pytest.approx(20.0, abs=0.5)


def test_tail_figures_see_triode():
    found = sweep.tail_figures(tail_table((-0.1,)), {"vco": ("tail", ["n.a"])}, 2e-9, 8e-9)
    assert found["vco_margin_mv"] == pytest.approx(-100.0, abs=0.5)


def test_tail_figures_need_every_column():
    table = tail_table((0.02, 0.04))
    del table["@n.b[vdss]"]
    with pytest.raises(waves.MeasureError):
        sweep.tail_figures(table, {"vco": ("tail", ["n.a", "n.b"])}, 2e-9, 8e-9)


def margin_points(first, second):
    rows = []
    for band, margin in ((0, first), (1, second)):
        rows.append({"band": band, "test": 1, "vtune": 0.4} | {f"{name}_margin_mv": 80.0 for name in sweep.TAILS} | {"cross_margin_mv": margin})
    return rows


def test_least_margin_in_both_orders():
    assert sweep.least_margin(margin_points(30.0, 12.0)) == (12.0, "cross tail, band 1, TEST 1, VTUNE 0.40 V")
    assert sweep.least_margin(margin_points(12.0, 30.0)) == (12.0, "cross tail, band 0, TEST 1, VTUNE 0.40 V")


def test_sweep_reruns_only_a_timestep_stop(monkeypatch, tmp_path):
    decks = []

    def stops_once(deck, folder, name):
        # as spice.run does: the log is written, then a non-zero exit raises
        decks.append(deck)
        if len(decks) == 1:
            (folder / f"{name}.log").write_text("doAnalyses: TRAN:  Timestep too small; time = 4.9e-10\n")
            raise waves.MeasureError(f"{name}: ngspice exit code 1")
        return "log"

    monkeypatch.setattr(spice, "run", stops_once)
    deck = f"title\n{sweep.OPTIONS}\n.end\n"
    assert sweep.run(deck, tmp_path, "band0") == "log"
    assert decks == [deck, deck.replace(sweep.OPTIONS, sweep.TIGHTER)]

    def fails(deck, folder, name):
        (folder / f"{name}.log").write_text("measure f failed\n")
        raise waves.MeasureError(f"{name}: ngspice exit code 1")

    monkeypatch.setattr(spice, "run", fails)
    with pytest.raises(waves.MeasureError, match="exit code 1"):
        sweep.run(deck, tmp_path, "band1")
