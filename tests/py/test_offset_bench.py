"""The offset bench measured on a behavioural floz_azcomp with a known trip point."""
import math
import os
import re

import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "offset.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "offset_standin.sp")

VDD = 3.3
RANGE_MV = 8.0
STEP_MV = 2 * RANGE_MV / 2 ** 10
HALF_STEP_MV = STEP_MV / 2

# off the search grid, one of them 0.2 uV above a midpoint
TRIPS = [0.3127e-3, -2.71e-3]


def deck(bench_edit=(), cell_edit=(), mismatch=False, seed=1, **parameters):
    """The bench as signoff builds it, with the stand-in in place of the cell and its .param changed."""
    with open(STANDIN) as handle:
        cell = handle.read()
    for name, value in parameters.items():
        cell, count = re.subn(rf"(?<= ){name}=\S+", f"{name}={value!r}", cell)
        assert count == 1, name
    for old, new in cell_edit:
        assert cell.count(old) == 1, old
        cell = cell.replace(old, new)

    text = spice.bench_with_standin(BENCH, STANDIN, cell, bench_edit, VDD)

    title, body = text.split("\n", 1)
    return title + "\n" + spice.header(seed=seed, mismatch=mismatch) + body


def offset_of(figures):
    """offset_mv of a run; a run that printed none, or no number, fails the test."""
    value = figures.get("offset_mv")
    if value is None or not math.isfinite(value):
        pytest.fail(f"offset_mv missing or not a number among {sorted(figures)}")
    return value


def check_found(figures, trip, at_range_end=0):
    assert offset_of(figures) == pytest.approx(trip * 1e3, abs=HALF_STEP_MV)
    assert figures["offset_at_range_end"] == at_range_end
    assert figures["undecided_steps"] == 0
    assert figures["offset_step_uv"] == pytest.approx(STEP_MV * 1e3, rel=1e-9)


# trip point inside the range

@pytest.mark.parametrize("trip", TRIPS)
def test_trip_point(trip):
    figures = spice.run(deck(trip=trip))
    check_found(figures, trip)
    assert figures["xmi1_dvth_first_mv"] == figures["xmi1_dvth_last_mv"] == 0


# The estimate is the middle of the last step, and the bench flags it when it lies within two steps
# of a range end. Steps meet at 8 mV less two steps, so every trip point beyond 7.96875 mV is flagged.
@pytest.mark.parametrize("trip, at_range_end", [
    (7.95e-3, 0), (7.966e-3, 0), (7.971e-3, 1), (-7.966e-3, 0), (-7.971e-3, 1),
])
def test_trip_point_near_the_range_end(trip, at_range_end):
    assert (abs(trip) * 1e3 > RANGE_MV - 2 * STEP_MV) == at_range_end
    check_found(spice.run(deck(trip=trip)), trip, at_range_end)


@pytest.mark.parametrize("trip", [8.2e-3, -8.2e-3])
def test_trip_point_outside_the_range(trip):
    figures = spice.run(deck(trip=trip))
    assert offset_of(figures) == pytest.approx(math.copysign(RANGE_MV, trip), abs=STEP_MV)
    assert figures["offset_at_range_end"] == 1
    assert figures["undecided_steps"] == 0


# Each edit is a mistake the search could make. The check above must tell it apart.
MISTAKES = {
    "sign_swapped": ("    let hi = mid\n  else\n    let lo = mid\n",
                     "    let lo = mid\n  else\n    let hi = mid\n"),
    "offset_doubled": ("let offset_mv = (lo+hi)/2*1e3", "let offset_mv = (lo+hi)*1e3"),
    "read_before_strobe": ("let stop = 3*slot_time + 3n", "let stop = 3*slot_time - 0.5n"),
}


@pytest.mark.parametrize("mistake", list(MISTAKES))
def test_search_mistakes_are_caught(mistake):
    trip = TRIPS[1]
    figures = spice.run(deck(bench_edit=[MISTAKES[mistake]], trip=trip))
    with pytest.raises((AssertionError, pytest.fail.Exception)):
        check_found(figures, trip)


# decisions and threshold shift

# A window of 1 V leaves every step undecided, one of 100 uV only the steps near the trip point.
@pytest.mark.parametrize("window", [1.0, 100e-6])
def test_undecided_steps_withhold_the_offset(window):
    figures = spice.run(deck(window=window))
    assert "offset_mv" not in figures
    assert 0 < figures["undecided_steps"] <= 10
    assert (figures["undecided_steps"] == 10) == (window == 1.0)


# The bench alters INP and never re-reads the netlist, so the threshold cannot move by itself. This
# copy re-reads it at every step with a parameter that the stand-in ties to XMI1. The kit's
# subcircuit drops an instance delvto without a word, so a local value of the model's own process
# term moves the threshold instead, by 2.9 times the parameter at this size.
@pytest.mark.parametrize("term", ["{shift}", "{shift/1000}"])
def test_threshold_moving_during_the_search_withholds_the_offset(term):
    line = f".param sw_vth0_sky130_fd_pr__nfet_g5v0d10v5_mc={term}\nxmi1 VSS"
    shift = (".csparam slot_time = {slot}\n", ".csparam slot_time = {slot}\n.param shift = 0\n")
    rereads = ("  alter vinp dc = $&mid\n", "  alterparam shift = $&mid\n  reset\n  alter vinp dc = $&mid\n")
    figures = spice.run(deck(bench_edit=[shift, rereads], cell_edit=[("xmi1 VSS", line)]))
    assert figures["xmi1_dvth_first_mv"] != figures["xmi1_dvth_last_mv"]
    assert "offset_mv" not in figures


def test_mismatch_sample_held_through_the_search():
    figures = spice.run(deck(mismatch=True, seed=3))
    assert figures["xmi1_dvth_first_mv"] == figures["xmi1_dvth_last_mv"] != 0
    check_found(figures, TRIPS[0])


# garbled figure

GARBLES = {
    "line_missing": (r"^offset_mv = .*\n", ""),
    "unit_appended": (r"^(offset_mv = \S+)$", r"\1 mV"),
    "not_a_number": (r"^offset_mv = \S+$", "offset_mv = nan"),
}


@pytest.mark.parametrize("garble", list(GARBLES))
def test_garbled_offset_fails(garble):
    output = spice.run_with_output(deck())[1]
    check_found(spice.figures_of(output), TRIPS[0])
    pattern, replacement = GARBLES[garble]
    output, count = re.subn(pattern, replacement, output, flags=re.M)
    assert count == 1
    with pytest.raises(pytest.fail.Exception):
        offset_of(spice.figures_of(output))
