"""The clock buffer bench measured on an ideal stand-in, against the stand-in's own timing."""
import os
import re

import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "clkbuf.sp")
BUFFER = os.path.join(ROOT, "tests", "cases", "clkbuf_buffer.sp")
LOADS = os.path.join(ROOT, "tests", "cases", "clkbuf_loads.sp")

OUTPUTS = ["az", "az_b", "azd", "azd_b", "smp", "smp_b", "stb"]
PAIRS = [("az", "az_b"), ("azd", "azd_b"), ("smp", "smp_b")]
EDGES = [(output, edge) for output in OUTPUTS for edge in ("on", "off")]
FIGURES = ["edge_ns", "delay_ns", "skew_ps", "reset_count", "reset_ns", "idd_ua"]
# the bench's pins ramp in 0.1 ns, so they cross half the supply 0.05 ns into each edge
PIN_HALF_NS = 0.05


def defaults():
    """The stand-in's parameters, in ns and uA."""
    with open(BUFFER) as handle:
        text = handle.read()
    values = {}
    for name, number in re.findall(r"(\w+)=([-\d.]+)[nu]?(?=\s|$)", text.split(".subckt")[0]):
        values[name] = float(number)
    return values


def simulate(changes=None, edit=None):
    """Run the bench on the stand-ins; changes are parameters in ns and uA. Returns the printed figures."""
    with open(BENCH) as handle:
        title, body = handle.read().split("\n", 1)
    if edit:
        with open(BUFFER) as handle:
            buffer = edit(handle.read())
    else:
        buffer = f".include {BUFFER}"
    lines = [title, ".param vdd=3.3", buffer, f".include {LOADS}"]
    for name, value in (changes or {}).items():
        unit = "u" if name.startswith("supply") else "" if name.endswith(("level", "stretch")) else "n"
        lines.append(f".param {name}={value}{unit}")
    code, output = spice.execute("\n".join(lines + [body]), 120)
    assert code == 0, output[-2000:]
    figures = {name: value for name, value in spice.figures_of(output).items() if name in FIGURES}
    # every run reaches the reset count, so its absence means the deck did not run through
    assert "reset_count" in figures, output[-2000:]
    return figures


def expected(changes=None):
    """The figures of the stand-in, from its ideal ramps."""
    values = defaults() | (changes or {})
    ramp = {(output, edge): values[f"{output}_{edge}_ramp"] for output, edge in EDGES}
    # an output that swings to a fraction of the supply crosses half of it later on one edge, earlier on the other
    level = {output: values[f"{output}_level"] for output in OUTPUTS}
    crossing = {(output, edge): 0.5 / level[output] if edge == "on" else 1 - 0.5 / level[output] for output, edge in EDGES}
    delay = {(output, edge): values[f"{output}_{edge}_start"] + ramp[output, edge] * crossing[output, edge] - PIN_HALF_NS
             for output, edge in EDGES}
    skew = max(abs(delay[true, edge] - delay[complement, edge]) for true, complement in PAIRS for edge in ("on", "off"))
    return {"edge_ns": 0.8 * max(ramp.values()), "delay_ns": max(delay.values()), "skew_ps": 1000 * skew,
            "reset_count": 1, "reset_ns": values["reset_flat"] + values["reset_ramp"], "idd_ua": values["supply_second"]}


def assert_figures(figures, wanted):
    assert figures["edge_ns"] == pytest.approx(wanted["edge_ns"], abs=1e-4)
    assert figures["delay_ns"] == pytest.approx(wanted["delay_ns"], abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(wanted["skew_ps"], abs=0.1)
    assert figures["reset_count"] == wanted["reset_count"]
    assert figures["reset_ns"] == pytest.approx(wanted["reset_ns"], abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(wanted["idd_ua"], abs=0.05)


def test_known_answers():
    figures = simulate()
    # slowest ramp 0.33 ns (STB on), latest half crossing 0.35 ns after AZ's pin edge, AZD and SMP skew 20 ps
    assert figures["edge_ns"] == pytest.approx(0.264, abs=1e-4)
    assert figures["delay_ns"] == pytest.approx(0.300, abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(20.0, abs=0.1)
    assert figures["reset_count"] == 1
    assert figures["reset_ns"] == pytest.approx(0.6, abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(90.0, abs=0.05)
    assert_figures(figures, expected())


def test_first_period_is_not_measured():
    assert_figures(simulate({"first_shift": 0.3, "first_stretch": 1.5}), expected())


@pytest.mark.parametrize("output, edge", EDGES)
def test_slowest_edge_anywhere(output, edge):
    changes = {f"{output}_{edge}_ramp": 0.45}
    figures = simulate(changes)
    assert figures["edge_ns"] == pytest.approx(0.36, abs=1e-4)
    assert_figures(figures, expected(changes))


@pytest.mark.parametrize("output, edge", EDGES)
def test_largest_delay_anywhere(output, edge):
    changes = {f"{output}_{edge}_start": defaults()[f"{output}_{edge}_start"] + 0.4}
    figures = simulate(changes)
    assert figures["delay_ns"] > 0.6
    assert_figures(figures, expected(changes))


@pytest.mark.parametrize("late", ["true", "complement"])
@pytest.mark.parametrize("pair, edge", [(pair, edge) for pair in PAIRS for edge in ("on", "off")])
def test_skew_either_sign(pair, edge, late):
    output = pair[0] if late == "true" else pair[1]
    changes = {f"{output}_{edge}_start": defaults()[f"{output}_{edge}_start"] + 0.08}
    figures = simulate(changes)
    assert figures["skew_ps"] > 55.0
    assert_figures(figures, expected(changes))


@pytest.mark.parametrize("start, flat, ramp", [(0.25, 0.5, 0.1), (0.25, 1.4, 0.2), (0.25, 0.15, 0.05), (24.9, 0.5, 0.1)])
def test_reset_width(start, flat, ramp):
    # a pulse from 24.9 ns is still high at the start of the second period, and the next one is measured
    changes = {"reset_start": start, "reset_flat": flat, "reset_ramp": ramp}
    figures = simulate(changes)
    assert figures["reset_ns"] == pytest.approx(flat + ramp, abs=1e-4)
    assert_figures(figures, expected(changes))


@pytest.mark.parametrize("changes, count", [
    ({"reset_level": 0}, 0),
    ({"reset_period": 12.5}, 2),
    ({"reset_period": 50}, 0),
    ({"reset_flat": 100, "reset_period": 200}, 0),
    ({"reset_start": 25.25, "reset_flat": 100, "reset_period": 200}, 1),
])
def test_reset_pulses_other_than_one(changes, count):
    figures = simulate(changes)
    assert figures["reset_count"] == count
    assert "reset_ns" not in figures
    assert figures["edge_ns"] == pytest.approx(expected()["edge_ns"], abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("output", OUTPUTS)
def test_stuck_output_prints_no_timing(output):
    figures = simulate({f"{output}_level": 0})
    assert "edge_ns" not in figures
    assert "delay_ns" not in figures
    if output != "stb":
        assert "skew_ps" not in figures
    else:
        assert figures["skew_ps"] == pytest.approx(expected()["skew_ps"], abs=0.1)
    assert figures["reset_ns"] == pytest.approx(0.6, abs=1e-4)
    assert figures["idd_ua"] == pytest.approx(90.0, abs=0.05)


@pytest.mark.parametrize("output", ["az", "smp_b", "stb"])
def test_short_swing_prints_no_edge(output):
    # 85 % of the supply reaches half but never 90 %
    changes = {f"{output}_level": 0.85}
    figures = simulate(changes)
    assert "edge_ns" not in figures
    assert figures["delay_ns"] == pytest.approx(expected(changes)["delay_ns"], abs=1e-4)
    assert figures["skew_ps"] == pytest.approx(expected(changes)["skew_ps"], abs=0.1)


def test_inverted_output_shows_as_delay():
    figures = simulate(edit=lambda text: text.replace("xaz AZ VSS clkbuf_output low=0 high={az_level*vdd}",
                                                   "xaz AZ VSS clkbuf_output low={vdd} high=0"))
    assert figures["delay_ns"] > 11.0
    assert figures["skew_ps"] > 11000.0


@pytest.mark.parametrize("first, second, after", [(40, 90, 300), (90, 40, 300), (40, 90, 10)])
def test_supply_in_second_period(first, second, after):
    figures = simulate({"supply_first": first, "supply_second": second, "supply_after": after})
    assert figures["idd_ua"] == pytest.approx(second, abs=0.05)
