"""The capacitor bench measured on capacitors of known value."""
import os
import re

import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "caps.sp")
STAND_IN = os.path.join(ROOT, "tests", "cases", "caps_known.sp")
FIGURES = {"caz_pos_pf", "caz_neg_pf", "caz_pf"}


def measure(cell=None, **values):
    """Run the bench on the stand-in, or on the cell text given, with parameters changed."""
    if cell is None:
        with open(STAND_IN) as handle:
            cell = handle.read()
    for name, value in values.items():
        cell, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", cell)
        assert count == 1, name
    deck = spice.bench_with_cell(BENCH, STAND_IN)
    return spice.run(deck.replace(f".include {os.path.abspath(STAND_IN)}", cell))


def stand_in_without(line_start):
    with open(STAND_IN) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not line.startswith(line_start)]
    assert len(kept) == len(lines) - 1, line_start
    return "\n".join(kept) + "\n"


@pytest.mark.parametrize("positive, negative", [(1.0, 0.9), (0.8, 1.1), (1.2, 1.2)])
def test_known_capacitors_and_the_smaller(positive, negative):
    figures = measure(cpos=f"{positive}p", cneg=f"{negative}p")
    assert figures["caz_pos_pf"] == pytest.approx(positive, rel=1e-6)
    assert figures["caz_neg_pf"] == pytest.approx(negative, rel=1e-6)
    assert figures["caz_pf"] == pytest.approx(min(positive, negative), rel=1e-6)


def test_series_resistance_is_left_out():
    # 100 kOhm puts the RC corner at 1.6 MHz, so a reading from the admittance would give 0.72 pF
    figures = measure(rseries="100k")
    assert figures["caz_pos_pf"] == pytest.approx(1.0, rel=1e-6)
    assert figures["caz_neg_pf"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("line", ["cpos ", "cneg "])
def test_open_capacitor_leaves_the_figures_unprinted(line):
    assert not FIGURES & measure(stand_in_without(line)).keys()


def test_capacitor_to_the_wrong_plate_leaves_the_figures_unprinted():
    with open(STAND_IN) as handle:
        cell = handle.read().replace("cpos GP XP", "cpos GP VSS")
    assert not FIGURES & measure(cell).keys()


def test_missing_cell_fails():
    deck = spice.bench_with_cell(BENCH, STAND_IN).replace(f".include {os.path.abspath(STAND_IN)}", "")
    with pytest.raises(RuntimeError):
        spice.run(deck)
