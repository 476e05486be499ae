"""The latch bench measured on a behavioural stand-in, against a second calculation."""
import math
import os
import re

import pytest
from scipy.optimize import brentq

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "latch.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "latch_standin.sp")

# stand-in defaults and bench values
DEFAULTS = {"tau": 100e-12, "kick": 0.5, "offset": 0.0, "growth": 1, "swap": 0,
            "delay_plus": 0.3e-9, "delay_minus": 0.3e-9, "jump": 0.0,
            "lift": 0.0, "flip_start": 0.0, "flip_end": 0.0}
VDELAY = 37e-3
LEVELS = (0.05, 0.15, 0.45)
STEP_UV = 120e3 / 2 ** 14

# off the search grid, so no step lands on the trip point
OFFSET = 3.21e-3


def simulate(edits=(), bench_edits=(), **parameters):
    """Run the bench on the stand-in; return its figures and whether ngspice reported an error."""
    values = dict(DEFAULTS, offset=OFFSET)
    values.update(parameters)
    with open(STANDIN) as handle:
        cell = handle.read()
    line = ".param " + " ".join(f"{name}={value:.12g}" for name, value in values.items())
    cell = re.sub(r"^\.param .*$", line, cell, count=1, flags=re.M)
    for old, new in edits:
        assert old in cell
        cell = cell.replace(old, new)
    deck = spice.bench_with_cell(BENCH, STANDIN).replace(f".include {os.path.abspath(STANDIN)}", cell)
    for old, new in bench_edits:
        assert old in deck
        deck = deck.replace(old, new)
    code, output = spice.execute(deck, 120)
    assert code == 0, output[-3000:]
    figures = spice.figures_of(output)
    return figures, bool(re.search(r"^\s*Error", output, re.M))


def measured_tau(tau, lead):
    """The bench's tau for d + lead growing as exp(t/tau), from its outer levels."""
    low, _, high = LEVELS
    return tau * math.log((high + lead) / (low + lead)) / math.log(high / low)


def level_ratio(lead):
    """Growth time from the low to the middle level over that from the middle to the high level."""
    low, middle, high = LEVELS
    return math.log((middle + lead) / (low + lead)) / math.log((high + lead) / (middle + lead))


def delay(tau, kick, overdrive, state_delay):
    """Strobe at VDD/2 to the outputs at VDD/2: d reaches 1 V, then the state crosses zero."""
    return tau * math.log(1 / (kick * overdrive) + 1) + state_delay


# trip point

@pytest.mark.parametrize("offset", [OFFSET, -4.57e-3, 59.5e-3, -59.5e-3])
def test_trip_point(offset):
    figures, error = simulate(offset=offset)
    assert not error
    assert ("latch_delay_ns" in figures) == (abs(offset) < VDELAY)
    assert figures["latch_offset_mv"] == pytest.approx(offset * 1e3, abs=STEP_UV / 2e3 + 1e-4)
    assert figures["latch_offset_step_uv"] == pytest.approx(STEP_UV, rel=1e-6)


@pytest.mark.parametrize("offset", [60.5e-3, -60.5e-3])
def test_trip_point_outside_the_range_is_not_printed(offset):
    figures, _ = simulate(offset=offset)
    assert "latch_offset_mv" not in figures


@pytest.mark.parametrize("change", [1e-3, 1e-6])
def test_redrawn_sample_withholds_the_offset(change):
    # The stand-in's offset follows a global parameter that the copy of the bench changes before
    # the last run at zero input, as a search that drew new mismatch at a reset would.
    edits = [(f"offset={OFFSET:.12g}", "offset={moved}")]
    figures, _ = simulate(edits=edits, bench_edits=[
        (".param vcm = 1.85", f".param vcm = 1.85\n.param moved = {OFFSET:.12g}"),
        ("alterparam vid = 0\nreset\ntran 20p 1.2n\nlet held = v(xdut.ln)-v(xdut.lp)\nmeas tran held_last_v",
         f"alterparam moved = {OFFSET + change:.12g}\nalterparam vid = 0\nreset\ntran 20p 1.2n\n"
         "let held = v(xdut.ln)-v(xdut.lp)\nmeas tran held_last_v")])
    assert figures["held_first_mv"] != figures["held_last_mv"]
    assert "latch_offset_mv" not in figures


def test_held_sample_prints_the_offset():
    figures, _ = simulate()
    assert figures["held_first_mv"] == figures["held_last_mv"]
    assert "latch_offset_mv" in figures


def test_grid_point_trip_is_undecided():
    # an ideal latch exactly at its trip point never decides, which must not pass as a result
    figures, _ = simulate(offset=0.0)
    assert "latch_offset_mv" not in figures


# regeneration time constant

@pytest.mark.parametrize("tau", [100e-12, 60e-12])
def test_tau(tau):
    figures, error = simulate(tau=tau)
    assert not error
    lead = DEFAULTS["kick"] * 1e-3
    assert figures["latch_tau_ps"] == pytest.approx(measured_tau(tau, lead) * 1e12, rel=0.01)


@pytest.mark.parametrize("ratio, printed", [(0.91, True), (0.89, False), (1.09, True), (1.11, False)])
def test_tau_needs_exponential_growth(ratio, printed):
    # A shifted exponential makes the two halves of the growth disagree. A large kick shifts it
    # down, and a start above zero shifts it up (the trip point moves by jump/kick).
    lead = brentq(lambda x: level_ratio(x) - ratio, -0.045, 0.1)
    kick = DEFAULTS["kick"]
    if lead > 0:
        figures, error = simulate(kick=lead / 1e-3)
    else:
        figures, error = simulate(jump=kick * 1e-3 - lead)
    assert not error
    if printed:
        assert figures["latch_tau_ps"] == pytest.approx(measured_tau(100e-12, lead) * 1e12, rel=0.01)
    else:
        assert "latch_tau_ps" not in figures


def test_driven_growth_gives_no_tau():
    figures, _ = simulate(growth=0, kick=500)
    assert "latch_tau_ps" not in figures


def test_missing_node_gives_no_tau():
    figures, error = simulate(edits=[("bln LN VSS", "bln LNX VSS")])
    assert error
    assert "latch_tau_ps" not in figures


# delay

@pytest.mark.parametrize("plus, minus", [(0.3e-9, 0.6e-9), (0.6e-9, 0.3e-9)])
def test_delay_takes_the_larger(plus, minus):
    figures, error = simulate(delay_plus=plus, delay_minus=minus)
    assert not error
    kick, tau = DEFAULTS["kick"], DEFAULTS["tau"]
    expected_plus = delay(tau, kick, VDELAY - OFFSET, plus) * 1e9
    expected_minus = delay(tau, kick, VDELAY + OFFSET, minus) * 1e9
    assert figures["latch_delay_plus_ns"] == pytest.approx(expected_plus, abs=0.01)
    assert figures["latch_delay_minus_ns"] == pytest.approx(expected_minus, abs=0.01)
    assert figures["latch_delay_ns"] == pytest.approx(max(expected_plus, expected_minus), abs=0.01)


def test_swapped_outputs_give_no_delay():
    figures, error = simulate(swap=1)
    assert not error
    assert "latch_delay_ns" not in figures
    assert "latch_delay_plus_ns" not in figures


@pytest.mark.parametrize("start, end", [(24e-9, 27e-9), (34e-9, 37e-9)])
def test_decision_that_turns_before_the_pulse_ends_gives_no_delay(start, end):
    # the outputs cross at the right time and then invert, in the -vdelay or the +vdelay cycle
    figures, error = simulate(flip_start=start, flip_end=end)
    assert not error
    assert "latch_delay_ns" not in figures


@pytest.mark.parametrize("start, end", [(18e-9, 21.02e-9), (28e-9, 31.02e-9)])
def test_decision_lost_in_reset_gives_no_delay(start, end):
    # the outputs invert while the latch is in reset and come back just after the strobe edge
    figures, error = simulate(flip_start=start, flip_end=end)
    assert not error
    assert "latch_delay_ns" not in figures


@pytest.mark.parametrize("lift, printed", [(0.32, True), (0.34, False), (-0.32, True), (-0.34, False)])
def test_delay_needs_full_output_levels(lift, printed):
    # the outputs must be above 90 % and below 10 % of VDD, 2.97 V and 0.33 V, at the checks
    figures, error = simulate(lift=lift)
    assert not error
    assert ("latch_delay_ns" in figures) == printed


def test_stuck_output_gives_no_delay():
    stuck = ("boutn OUTN VSS v = v(vdd,vss)/2*(1-v(sign))+lift", "boutn OUTN VSS v = 0")
    figures, error = simulate(edits=[stuck])
    assert not error
    assert "latch_delay_ns" not in figures


def test_latch_that_never_decides_prints_nothing():
    figures, _ = simulate(kick=0)
    for name in ("latch_tau_ps", "latch_delay_ns", "latch_offset_mv"):
        assert name not in figures
