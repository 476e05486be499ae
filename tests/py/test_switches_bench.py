"""The switch bench measured on resistors of known law in place of the gates."""
import os
import re

import numpy as np
import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "switches.sp")
STAND_IN = os.path.join(ROOT, "tests", "cases", "switches_resistors.sp")
VDD = 3.3

# the bench's two sweeps
INPUT_VOLTS = np.arange(51) * 0.02 * VDD
FEEDBACK_VOLTS = 1.3 + np.arange(23) * 0.05
INPUT_GATES = ("sa", "da", "ss", "ds")
FEEDBACK_GATES = ("fp", "fm", "eq")
INPUT_FIGURES = {"ron_sa_ohm", "ron_da_ohm", "ron_ss_ohm", "ron_ds_ohm",
                 "ron_input_ohm", "ron_input_at_v", "ron_input_match_pct"}
FEEDBACK_FIGURES = {"ron_fp_ohm", "ron_fm_ohm", "ron_eq_ohm", "ron_feedback_ohm", "ron_feedback_at_v"}
DEFAULT = {"r": 400.0, "slope": 0.0, "curve": 0.0, "peak": 0.0}


def measure(**values):
    """Run the bench on the stand-in with some of its parameters changed, e.g. sa_r=500."""
    with open(STAND_IN) as handle:
        cell = handle.read()
    for name, value in values.items():
        cell, count = re.subn(rf"\b{name}=\S+", f"{name}={value}", cell)
        assert count == 1, name
    deck = spice.bench_with_cell(BENCH, STAND_IN, VDD)
    return spice.run(deck.replace(f".include {os.path.abspath(STAND_IN)}", cell))


def law(gate, values, volts):
    settings = {key: values.get(f"{gate}_{key}", default) for key, default in DEFAULT.items()}
    return (settings["r"] + settings["slope"] * volts
            + settings["curve"] * (volts - settings["peak"]) ** 2)


def worst(gates, values, volts):
    """Greatest resistance of the gates over the sweep, and its voltage."""
    resistance = np.max([law(gate, values, volts) for gate in gates], axis=0)
    index = np.argmax(resistance)
    return resistance[index], volts[index]


def test_each_gate_measured_alone():
    values = {"sa_r": 401, "da_r": 402, "ss_r": 403, "ds_r": 404, "fp_r": 405, "fm_r": 406, "eq_r": 407}
    figures = measure(**values)
    for gate, resistance in zip(INPUT_GATES + FEEDBACK_GATES, range(401, 408)):
        assert figures[f"ron_{gate}_ohm"] == pytest.approx(resistance, rel=1e-6), gate
    assert figures["ron_input_ohm"] == pytest.approx(404, rel=1e-6)
    assert figures["ron_feedback_ohm"] == pytest.approx(407, rel=1e-6)
    assert figures["ron_input_match_pct"] == pytest.approx(200 / 803, rel=1e-4)


@pytest.mark.parametrize("values", [
    # one gate worst at the top of the sweep, at the bottom, or inside
    {"sa_slope": 50},
    {"da_r": 600, "da_slope": -60},
    {"ss_r": 700, "ss_curve": -40, "ss_peak": 2.05},
    {"ds_r": 700, "ds_curve": -40, "ds_peak": 0.8},
    # a+ at 0 V against the dummy side at the supply, in both orders
    {"sa_r": 540, "sa_slope": -20, "ds_slope": 40},
    {"sa_r": 520, "sa_slope": -20, "ds_slope": 40},
])
def test_input_worst_and_its_voltage(values):
    figures = measure(**values)
    resistance, volts = worst(INPUT_GATES, values, INPUT_VOLTS)
    assert figures["ron_input_ohm"] == pytest.approx(resistance, rel=1e-6)
    assert figures["ron_input_at_v"] == pytest.approx(volts, abs=1e-6)


@pytest.mark.parametrize("values", [
    {"fp_slope": 50},
    {"fm_r": 600, "fm_slope": -60},
    {"eq_r": 700, "eq_curve": -40, "eq_peak": 1.861},
    {"fp_r": 420, "fp_slope": 40, "eq_r": 560, "eq_slope": -20},
    {"fp_r": 420, "fp_slope": 40, "eq_r": 540, "eq_slope": -20},
])
def test_feedback_worst_and_its_voltage(values):
    figures = measure(**values)
    resistance, volts = worst(FEEDBACK_GATES, values, FEEDBACK_VOLTS)
    assert figures["ron_feedback_ohm"] == pytest.approx(resistance, rel=1e-6)
    assert figures["ron_feedback_at_v"] == pytest.approx(volts, abs=1e-6)


@pytest.mark.parametrize("values", [
    {"sa_r": 420},
    {"da_r": 420},
    {"ss_r": 430, "ds_slope": 5},
    {"ds_r": 430, "ss_slope": 5},
    {"sa_slope": 30, "da_slope": -30, "ss_r": 410},
])
def test_input_match(values):
    figures = measure(**values)
    expected = 0.0
    for plus, minus in (("sa", "da"), ("ss", "ds")):
        plus_ohm = law(plus, values, INPUT_VOLTS)
        minus_ohm = law(minus, values, INPUT_VOLTS)
        expected = max(expected, np.max(200 * np.abs(plus_ohm - minus_ohm) / (plus_ohm + minus_ohm)))
    assert figures["ron_input_match_pct"] == pytest.approx(expected, rel=1e-4)


@pytest.mark.parametrize("gate", INPUT_GATES + FEEDBACK_GATES)
@pytest.mark.parametrize("on", [0, -1])
def test_open_or_reversed_gate_leaves_its_group_unprinted(gate, on):
    figures = measure(**{f"{gate}_on": on})
    missing, printed = ((INPUT_FIGURES, FEEDBACK_FIGURES) if gate in INPUT_GATES
                        else (FEEDBACK_FIGURES, INPUT_FIGURES))
    assert not missing & figures.keys()
    assert printed <= figures.keys()


def test_leaky_gate_is_printed_as_it_is():
    figures = measure(fm_r="1e12")
    assert figures["ron_feedback_ohm"] == pytest.approx(1e12, rel=1e-6)


def test_missing_cell_fails():
    deck = spice.bench_with_cell(BENCH, STAND_IN, VDD).replace(f".include {os.path.abspath(STAND_IN)}", "")
    with pytest.raises(RuntimeError):
        spice.run(deck)
