"""The kick bench measured on a stand-in of floz_azcomp that kicks its inputs with known charges."""
import os

import numpy as np
import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "kick.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "kick_standin.sp")
VDD = 3.3

# source, pin and schedule of the bench
SOURCE_R = 10e3
PIN_C = 1e-12
TAU = SOURCE_R * PIN_C
PERIOD = 25e-9
CHANGE = 1.2e-9
HOLD = 1e-9
HELD = [2, 5, 8]
WINDOW_GAP = 0.05e-9
STEP = 150e-12
INPUT = np.array([1e-3] * 2 + [-1e-3] * 3 + [0.1] * 3 + [-0.1] * 3)
MEASURED = {"kick_plus_mv": 1, "kick_minus_mv": 4, "kick_large_plus_mv": 7, "kick_large_minus_mv": 10}
PAIRS = {"kick_mv": ("kick_plus_mv", "kick_minus_mv"),
         "kick_large_mv": ("kick_large_plus_mv", "kick_large_minus_mv")}
NAMES = list(MEASURED) + list(PAIRS)

DEFAULTS = spice.parameters(STANDIN)


def deck(bench_edit=(), cell_edit=(), **changes):
    """The bench with the stand-in in place of the cell, its parameters and lines changed."""
    assert set(changes) <= set(DEFAULTS), set(changes) - set(DEFAULTS)
    parameters = dict(DEFAULTS, **changes)
    with open(STANDIN) as handle:
        lines = [line for line in handle.read().splitlines() if not line.startswith(".param")]
    cell = "\n".join([f".param {name}={value!r}" for name, value in parameters.items()] + lines)
    for old, new in cell_edit:
        assert cell.count(old) == 1, old
        cell = cell.replace(old, new)

    return spice.bench_with_standin(BENCH, STANDIN, cell, bench_edit, VDD)


def kick_figures(text):
    """The six kick figures of a run; a failed run raises, and so does a figure left unprinted."""
    figures = spice.run(text, 120)
    return {name: figures[name] for name in NAMES}


# closed form

def pulse(t, start, charge, width):
    """Pin voltage from a rectangular pulse of charge into 10 kOhm || 1 pF."""
    rise = 1 - np.exp(-np.clip(t - start, 0, width) / TAU)
    decay = np.exp(-np.clip(t - start - width, 0, None) / TAU)
    return charge / width * SOURCE_R * rise * decay


def source(t):
    """INP-INN at the sources, away from the ramps."""
    return INPUT[np.clip(np.floor((t - CHANGE) / PERIOD).astype(int), 0, len(INPUT) - 1)]


def kick(t, starts, charges, width):
    """Pin voltage from the pulses that start after the last hold before t[0].

    A hold ties the pin to its source through 1 Ohm for 1 ns and clears what the earlier pulses left.
    """
    ends = [period * PERIOD + CHANGE + HOLD for period in HELD]
    cleared = max([end for end in ends if end <= t[0]], default=-np.inf)
    voltage = np.zeros_like(t)
    for start, charge in zip(starts, charges):
        if start >= cleared:
            voltage += pulse(t, start, charge, width)
    return voltage


def schedule(parameters):
    """Start times and charges into INP and INN of the pulses, as the stand-in picks them.

    Each period's charge is picked by the pin difference held at sample_at, which carries what is
    left of the pulses since the last hold, so the periods are worked out in turn.
    """
    p = parameters

    # a pulse inside a hold would be shorted
    assert CHANGE + HOLD < p["kick_at"] and p["kick_at"] + p["kick_width"] < PERIOD + CHANGE

    starts = np.arange(len(INPUT)) * PERIOD + p["kick_at"]
    charges = {"p": np.zeros(len(INPUT)), "n": np.zeros(len(INPUT))}
    for period, start in enumerate(starts):
        held = np.array([period * PERIOD + p["sample_at"]])
        kick_p = kick(held, starts, charges["p"], p["kick_width"])
        kick_n = kick(held, starts, charges["n"], p["kick_width"])
        difference = float((source(held) + kick_p - kick_n)[0])

        # keep well clear of the stand-in's tanh edges
        assert abs(difference) > 0.2e-3, (period, difference)
        assert abs(abs(difference) - p["large_above"]) > 5e-3, (period, difference)
        size = "large_" if abs(difference) > p["large_above"] else ""
        sign = "plus" if difference > 0 else "minus"
        if p["kick_from"] <= start < p["kick_to"]:
            charges["p"][period] = p[f"p_{size}{sign}"]
            charges["n"][period] = p[f"n_{size}{sign}"]
    return starts, charges


def peaks(parameters, late=0.0):
    """{figure: mV} of the closed form, each period's window opening late after its change."""
    p = parameters
    starts, charges = schedule(p)
    figures = {}
    for name, period in MEASURED.items():
        begin = period * PERIOD + CHANGE + late
        end = (period + 1) * PERIOD + CHANGE - WINDOW_GAP
        edges = np.concatenate([starts, starts + p["kick_width"]])
        t = np.union1d(np.linspace(begin, end, 2001), edges[(edges > begin) & (edges < end)])
        kick_p = kick(t, starts, charges["p"], p["kick_width"])
        kick_n = kick(t, starts, charges["n"], p["kick_width"])
        figures[name] = 1e3 * max(np.max(np.abs(kick_p)), np.max(np.abs(kick_n)))
    for name, pair in PAIRS.items():
        figures[name] = max(figures[pair[0]], figures[pair[1]])
    return figures


def expected(**changes):
    """{figure: (least, most)} in mV.

    A measure takes no point before its window opens, and the first one can come a whole 150 ps
    time step late, so a peak at the opening reads anywhere down to its value a step later.
    """
    parameters = dict(DEFAULTS, **changes)
    early = peaks(parameters, 0.0)
    late = peaks(parameters, STEP)
    return {name: (late[name], early[name]) for name in NAMES}


# The stand-in's pulse has 1 ps edges, and a time step that passes over an edge's breakpoint counts
# the edge as on or as off. That moves up to 0.5 ps of the 1 ns pulse at each edge, 0.1 % of a peak,
# and our kicks stay under 5 mV.
TOLERANCE = 5e-3


def agrees(figures, ranges):
    return all(least - TOLERANCE <= figures.get(name, np.nan) <= most + TOLERANCE
               for name, (least, most) in ranges.items())


def check(figures, ranges):
    for name, (least, most) in ranges.items():
        assert least - TOLERANCE <= figures[name] <= most + TOLERANCE, (name, figures[name], least, most)


def charges(pin, plus, minus, large_plus, large_minus):
    return {f"{pin}_plus": plus, f"{pin}_minus": minus,
            f"{pin}_large_plus": large_plus, f"{pin}_large_minus": large_minus}


# one pin kicked

@pytest.mark.parametrize("pin", ["p", "n"])
@pytest.mark.parametrize("sign", [1, -1], ids=["positive", "negative"])
def test_kick_on_one_pin(pin, sign):
    changes = charges(pin, *(sign * q for q in (1.5e-15, 2.5e-15, 4e-15, 3e-15)))
    figures = kick_figures(deck(**changes))
    ranges = expected(**changes)
    check(figures, ranges)

    # far enough apart that a figure taken from the wrong period cannot pass
    measured = [ranges[name][1] for name in MEASURED]
    assert min(np.diff(sorted(measured))) > 0.3


# larger of each pair

@pytest.mark.parametrize("changes, larger", [
    (dict(p_plus=3e-15, p_minus=1e-15, n_large_plus=-4.5e-15, n_large_minus=-2e-15),
     ("kick_plus_mv", "kick_large_plus_mv")),
    (dict(p_plus=1e-15, p_minus=3e-15, n_large_plus=-2e-15, n_large_minus=-4.5e-15),
     ("kick_minus_mv", "kick_large_minus_mv")),
], ids=["plus_larger", "minus_larger"])
def test_larger_of_each_pair(changes, larger):
    figures = kick_figures(deck(**changes))
    check(figures, expected(**changes))
    for name, (plus, minus) in PAIRS.items():
        chosen, other = (plus, minus) if plus in larger else (minus, plus)
        assert figures[name] == figures[chosen] > figures[other] + 0.5


# INP carries the larger kick at 1 mV and INN at 100 mV, of opposite signs.
def test_larger_of_the_two_pins():
    changes = dict(charges("p", 2.5e-15, -3e-15, 1e-15, -1.5e-15),
                   **charges("n", -1e-15, 1.5e-15, -4e-15, 3.5e-15))
    figures = kick_figures(deck(**changes))
    check(figures, expected(**changes))


# unmeasured periods

# Period 0 leaves 11 % of the pulse's own peak at the opening of period 1, and the others less at
# the opening of theirs.
@pytest.mark.parametrize("period", [0, 2, 5, 8])
def test_kick_in_an_unmeasured_period_does_not_show(period):
    changes = dict(charges("p", *[3e-15] * 4), kick_from=period * PERIOD, kick_to=(period + 1) * PERIOD)
    figures = kick_figures(deck(**changes))
    check(figures, expected(**changes))
    quiet = expected()
    width = DEFAULTS["kick_width"]
    own = 1e3 * pulse(np.array([width]), 0.0, 3e-15, width)[0]
    for name in NAMES:
        assert figures[name] < quiet[name][1] + own / 8, name


# mistakes in the measurement

PEAK = "let peak_mv = 1e3*max(max(abs(high_p), abs(low_p)), max(abs(high_n), abs(low_n)))"
FROM = "let from = $measured*period_time + change_time"


@pytest.mark.parametrize("edit", [
    (PEAK, "let peak_mv = 1e3*max(abs(high_p), abs(low_p))"),
    (PEAK, "let peak_mv = 1e3*max(high_p, high_n)"),
    ("let peak_mv = 1e3*", "let peak_mv = 2e3*"),
    (FROM, "let from = ($measured - 1)*period_time + change_time"),
    (FROM, "let from = ($measured + 1)*period_time + change_time"),
], ids=["inp_only", "max_not_magnitude", "double_scale", "window_early", "window_late"])
def test_measurement_mistakes_are_caught(edit):
    changes = charges("n", -1.5e-15, -2.5e-15, -4e-15, -3e-15)
    figures = spice.figures_of(spice.execute(deck(bench_edit=[edit], **changes), 120)[1])
    assert set(NAMES) <= set(figures)
    assert not agrees(figures, expected(**changes))


# broken runs

PORTS = ".subckt floz_azcomp INP INN PHI_AZ PHI_AZD PHI_SMP STROBE OUTP OUTN IBIAS VDD VSS"
NO_SOLUTION = """rjump JUMP VSS 1k
bjump VSS JUMP i = u(time-210n)*(v(JUMP) > 0.5 ? -1m : 1m)
.ends floz_azcomp"""


# The last one has no solution from 210 ns on. ngspice stops there with a timestep too small and
# still prints all six figures, period 10 as zero, so only its exit code and error line tell.
@pytest.mark.parametrize("cell_edit, bench_edit", [
    ([(PORTS, PORTS.replace(" IBIAS", ""))], []),
    ([(".subckt floz_azcomp", ".subckt floz_azcmp")], []),
    ([], [("v(inn)-v(source_n)", "v(inn)-v(source_m)")]),
    ([(".ends floz_azcomp", NO_SOLUTION)], []),
], ids=["missing_port", "unknown_cell", "missing_net", "stopped_early"])
def test_broken_run_fails(cell_edit, bench_edit):
    with pytest.raises((RuntimeError, KeyError)):
        kick_figures(deck(bench_edit=bench_edit, cell_edit=cell_edit, p_plus=2e-15))


# no kick

# Without the holds the pins are still settling from the source steps at periods 2, 5 and 8 when the
# measured periods open, by up to 1.35 mV on the bench's own 1 pF and 7.1 mV with 0.5 pF more.
@pytest.mark.parametrize("cell_edit", [
    [],
    [(".ends floz_azcomp", "cextra_p INP VSS 0.5p\ncextra_n INN VSS 0.5p\n.ends floz_azcomp")],
], ids=["bare", "pin_capacitance"])
def test_no_kick_reads_zero(cell_edit):
    figures = kick_figures(deck(cell_edit=cell_edit))
    for name in NAMES:
        assert abs(figures[name]) < 2e-3, (name, figures[name])
