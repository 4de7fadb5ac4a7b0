import math
import re
from pathlib import Path

from . import spice, waves
from .waves import MeasureError

BENCH = Path("benches/model.sp")
COMPILED = Path("build/model/erdilb.osdi")
SETTINGS = "model_settings.inc"
MODULE = "erdilb_lo"
BANDS = range(4)
MOST_POINTS = 8
RISE = 0.2
FIT_STAIRS, HELD_STAIRS = (0, 2, 4, 6), (1, 3, 5)
LOAD_OHMS = 100.0
# a twentieth of a period at 40 GHz; above it the model's own bound rules
STEP = 1.25e-12
STOP, SETTLE = 2e-9, 0.1e-9


def load_line():
    """The control line that loads the compiled model, which must run before the circuit is read."""
    if not COMPILED.is_file():
        raise MeasureError(f"{COMPILED} is missing: build the model first (make model)")
    return f"pre_osdi {COMPILED.resolve()}"


def number(point, key):
    try:
        value = float(point[key])
    except KeyError:
        raise MeasureError(f"a stair has no {key}") from None
    except (TypeError, ValueError):
        raise MeasureError(f"a stair's {key} is not a number: {point[key]!r}") from None
    if not math.isfinite(value):
        raise MeasureError(f"a stair's {key} is {value}")
    return value


def peak_volts(dbm, ohms=LOAD_OHMS):
    """Peak differential volts of a sine that puts dbm into ohms."""
    return math.sqrt(2 * ohms * 1e-3 * 10 ** (dbm / 10))


# TABLES

def check_tables(tables):
    """Raise unless every band code has the same number of points (2 to 8), with VTUNE rising
    and every frequency and amplitude a finite number above zero."""
    missing = [band for band in BANDS if band not in tables]
    if missing:
        raise MeasureError(f"no table for band {', '.join(map(str, missing))}")
    counts = {len(tables[band]) for band in BANDS}
    if len(counts) != 1 or not 2 <= min(counts) <= MOST_POINTS:
        raise MeasureError(f"the bands have {sorted(counts)} points, not one count from 2 to {MOST_POINTS}")
    for band in BANDS:
        for point in tables[band]:
            if len(point) != 3 or not all(isinstance(value, (int, float)) and math.isfinite(value) for value in point):
                raise MeasureError(f"band {band} has a point that is not three numbers: {point!r}")
            if point[1] <= 0 or point[2] <= 0:
                raise MeasureError(f"band {band} has a point with no frequency or amplitude: {point!r}")
        tunes = [point[0] for point in tables[band]]
        if any(high <= low for low, high in zip(tunes[:-1], tunes[1:])):
            raise MeasureError(f"band {band}: VTUNE does not rise over its points {tunes}")


def fit(points):
    """(tables, held) from the sweep's TEST-high stairs.

    tables is {band: [(VTUNE in V, frequency in Hz, peak differential amplitude in V), ...]}
    from the stairs at 0, 0.4, 0.8 and 1.2 V, and held the sweep's points at 0.2, 0.6 and
    1.0 V, which the model is then checked against.
    """
    stairs = {}
    for point in points:
        if number(point, "test") != 1:
            continue
        band, level = number(point, "band"), number(point, "level")
        index = round(level / RISE)
        if band not in BANDS or abs(level - RISE * index) > 1e-6 or index not in FIT_STAIRS + HELD_STAIRS:
            raise MeasureError(f"a stair at band {band:g}, VTUNE level {level:g} V is not one of the sweep's")
        if (int(band), index) in stairs:
            raise MeasureError(f"band {band:g} has two stairs at {level:g} V")
        for key in ("vtune", "f_ghz", "pout_dbm"):
            number(point, key)
        stairs[int(band), index] = point

    tables, held = {}, []
    for band in BANDS:
        if not any(key[0] == band for key in stairs):
            raise MeasureError(f"no TEST-high stair in band {band}")
        lacking = [f"{RISE * index:.1f} V" for index in FIT_STAIRS + HELD_STAIRS if (band, index) not in stairs]
        if lacking:
            raise MeasureError(f"band {band} lacks the stairs at {', '.join(lacking)}")
        tables[band] = [(number(stairs[band, index], "vtune"), 1e9 * number(stairs[band, index], "f_ghz"),
                         peak_volts(number(stairs[band, index], "pout_dbm"))) for index in FIT_STAIRS]
        held += [stairs[band, index] for index in HELD_STAIRS]
    check_tables(tables)
    return tables, held


def card(tables, vcm, name="erdilb_lo_fit"):
    """The .model card of erdilb_lo that holds tables, one continuation line per band and quantity."""
    check_tables(tables)
    if not math.isfinite(vcm):
        raise MeasureError(f"common mode {vcm} is not a number")
    lines = [f".model {name} {MODULE} points={len(tables[0])} vcm={vcm:.6g}"]
    for band in BANDS:
        for column, letter in enumerate("vfa"):
            lines.append("+ " + " ".join(f"{letter}{band}_{index}={point[column]:.10g}" for index, point in enumerate(tables[band])))
    return "\n".join(lines) + "\n"


# SIMULATION

def settings_text(card_text, settings):
    """The card and one instance with its own VTUNE source per (band, VTUNE) setting, on a 100 ohm load."""
    found = re.match(rf"(?i)\s*\.model\s+(\S+)\s+{MODULE}\b", card_text)
    if not found:
        raise MeasureError(f"the card is not a .model of {MODULE}")
    lines = [card_text.rstrip()]
    for index, (band, tune) in enumerate(settings):
        if band not in BANDS or not math.isfinite(tune):
            raise MeasureError(f"setting {index} (band {band}, VTUNE {tune}) is not one to simulate")
        bits = ["vddl" if band >> bit & 1 else "0" for bit in (0, 1)]
        lines += [f"vtune{index} tune{index} 0 {tune:.10g}",
                  f"n{index} tune{index} {bits[0]} {bits[1]} vddl vddl 0 outp{index} outn{index} divout{index} {found[1]}",
                  f"rload{index} outp{index} outn{index} {LOAD_OHMS:g}"]
    return "\n".join(lines) + "\n"


def frequencies(header, cells, folder, card, settings, name="model_check", step=STEP):
    """Frequency in GHz of one model instance per (band, VTUNE) setting, all in one ngspice run,
    from the rising zero crossings of its differential output."""
    settings = list(settings)
    if not settings:
        raise MeasureError("no setting to simulate")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    included = folder / SETTINGS
    included.write_text(settings_text(card, settings))
    probes = [f"v({side}{index})" for index in range(len(settings)) for side in ("outp", "outn")]
    control = [load_line(), "run", f"wrdata {name}.txt " + " ".join(probes)]
    deck = spice.compose(BENCH, header, cells, {"step": f"{step:.4g}", "stop": f"{STOP:.4g}"}, probes, control,
                         replace={SETTINGS: included})
    spice.run(deck, folder, name)
    table = waves.read_table(folder / f"{name}.txt")
    found = []
    for index in range(len(settings)):
        output = table[f"v(outp{index})"] - table[f"v(outn{index})"]
        found.append(waves.frequency(table["time"], output, SETTLE, STOP, level=0.0) / 1e9)
    return found


def error_pct(held, simulated_ghz):
    """(worst |model - transistors| / transistors in %, where) over the held-back points."""
    held, simulated_ghz = list(held), list(simulated_ghz)
    if not held or len(held) != len(simulated_ghz):
        raise MeasureError(f"{len(simulated_ghz)} simulated frequencies for {len(held)} held-back points")
    worst = None
    for point, model in zip(held, simulated_ghz):
        transistors = number(point, "f_ghz")
        if not math.isfinite(model) or model <= 0 or transistors <= 0:
            raise MeasureError(f"band {point['band']} at VTUNE {point['vtune']}: no frequency to compare ({model}, {transistors})")
        error = 100 * abs(model - transistors) / transistors
        if worst is None or error > worst[0]:
            worst = (error, f"band {int(number(point, 'band'))} at VTUNE {number(point, 'vtune'):.3f} V: "
                            f"model {model:.4f} GHz, transistors {transistors:.4f} GHz")
    return worst


def check(header, cells, folder, points, vcm):
    """(worst error in %, where, card) of the model fitted to the sweep's points, against the
    stairs it was not fitted to."""
    tables, held = fit(points)
    text = card(tables, vcm)
    simulated = frequencies(header, cells, folder, text, [(int(number(point, "band")), number(point, "vtune")) for point in held])
    worst, where = error_pct(held, simulated)
    return worst, where, text
