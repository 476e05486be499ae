"""The full-scale cycle bench measured on a behavioural floz_azcomp with known waveforms."""
import os

import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "azcomp_cycle.sp")
STANDIN = os.path.join(ROOT, "tests", "cases", "azcomp_cycle_standin.sp")

VDD = 3.3
CAZ = 1e-12
DEFAULTS = {"cin": 0.25e-12, "vazp": 1.5, "vazm": 1.45, "shift": 300e-6, "plus": 40e-6,
            "minus": -16e-6, "vos": 0.0, "vos_from": 1e-6, "vos_to": 1e-6,
            "flip_from": 1e-6, "flip_to": 1e-6, "swing": 1, "inject": 100e-6}


def deck(bench_edit=(), cell_edit=(), **changes):
    """The bench with the stand-in in place of the cell, its parameters and lines changed."""
    parameters = dict(DEFAULTS, **changes)
    with open(STANDIN) as handle:
        lines = [line for line in handle.read().splitlines() if not line.startswith(".param")]
    cell = "\n".join([f".param {name}={value!r}" for name, value in parameters.items()] + lines)
    for old, new in cell_edit:
        assert old in cell, old
        cell = cell.replace(old, new)
    text = spice.bench_with_cell(BENCH, STANDIN, VDD)
    text = text.replace(f".include {os.path.abspath(STANDIN)}", cell)
    for old, new in bench_edit:
        assert old in text, old
        text = text.replace(old, new)
    return text


def printed(text):
    """Every 'name = value' line of a run, whether or not ngspice reported errors."""
    return spice.figures_of(spice.execute(text, 120)[1])


def alpha(cin):
    return CAZ / (CAZ + cin)


def test_known_case():
    figures = spice.run(deck())
    gain = alpha(DEFAULTS["cin"])
    gate = DEFAULTS["vazp"] + DEFAULTS["shift"] + gain * DEFAULTS["inject"]
    assert figures["alpha_measured"] == pytest.approx(gain, abs=1e-3)
    assert figures["az_residual_uv"] == pytest.approx(40 / gain, rel=0.01)
    assert figures["gp_high_v"] == pytest.approx(gate + gain * VDD, abs=1e-4)
    assert figures["gp_low_v"] == pytest.approx(gate - gain * VDD, abs=1e-4)
    assert figures["wrong_decisions"] == 0


def test_alpha_is_measured_not_assumed():
    figures = spice.run(deck(cin=1e-12))
    assert figures["alpha_measured"] == pytest.approx(0.5, abs=1e-3)
    assert figures["az_residual_uv"] == pytest.approx(80.0, rel=0.01)


@pytest.mark.parametrize("plus, minus", [
    (40e-6, -16e-6),
    (16e-6, -40e-6),
    (-40e-6, 16e-6),
    (-16e-6, 40e-6),
    (0.0, 64e-6),
])
def test_residual_takes_the_larger_sign(plus, minus):
    figures = spice.run(deck(plus=plus, minus=minus))
    expected = max(abs(plus), abs(minus)) / alpha(DEFAULTS["cin"]) * 1e6
    assert figures["az_residual_uv"] == pytest.approx(expected, rel=0.01)


def test_residual_ignores_auto_zero_off_mid_supply():
    for shift in (0.0, 2e-3):
        figures = spice.run(deck(shift=shift))
        assert figures["az_residual_uv"] == pytest.approx(50.0, rel=0.01)


# alpha 0.4 keeps g+ between 0.18 V and 2.82 V, inside the rails
@pytest.mark.parametrize("vazm, high, low", [
    (1.45, 1.5 + 0.4 * VDD, 1.5 - 0.4 * VDD),
    (3.0, 3.0, 1.5 - 0.4 * VDD),
    (0.1, 1.5 + 0.4 * VDD, 0.1),
])
def test_excursion_inside_the_rails(vazm, high, low):
    figures = spice.run(deck(cin=1.5e-12, shift=0.0, inject=0.0, vazm=vazm))
    assert figures["gp_high_v"] == pytest.approx(high, abs=1e-3)
    assert figures["gp_low_v"] == pytest.approx(low, abs=1e-3)


# strobes of cycles 0 and 3 rise at 23.75 ns and 98.75 ns, decisions are read at 48.5 + 25 k ns
@pytest.mark.parametrize("changes, wrong", [
    ({"vos": 3e-3, "vos_from": 96e-9, "vos_to": 104e-9}, 1),
    ({"vos": -3e-3, "vos_from": 21e-9, "vos_to": 29e-9}, 1),
    ({"vos": 3e-3, "vos_from": 21e-9, "vos_to": 29e-9}, 0),
    ({"vos": -5.0, "vos_from": 0.0, "vos_to": 200e-9}, 3),
    ({"vos": 5.0, "vos_from": 0.0, "vos_to": 200e-9}, 3),
    ({"flip_from": 120e-9, "flip_to": 124e-9}, 1),
    ({"flip_from": 100e-9, "flip_to": 110e-9}, 0),
    ({"flip_from": 172e-9, "flip_to": 180e-9}, 1),
    ({"flip_from": 24e-9, "flip_to": 174e-9}, 6),
    ({"swing": 0}, 6),
])
def test_wrong_decisions(changes, wrong):
    assert spice.run(deck(**changes))["wrong_decisions"] == wrong


def test_outn_stuck_high_counts_the_positive_cycles():
    figures = spice.run(deck(cell_edit=[("v = v(VDD)-v(HOLD)", "v = v(VDD)")]))
    assert figures["wrong_decisions"] == 3


def test_missing_gate_node_leaves_gate_figures_unprinted():
    figures = printed(deck(cell_edit=[("AP GP", "AP G1"), ("cinp GP", "cinp G1"),
                                      ("sazp GP", "sazp G1")]))
    for name in ("gp_high_v", "gp_low_v", "alpha_measured", "az_residual_uv"):
        assert name not in figures
    assert figures["wrong_decisions"] == 0


def test_short_run_leaves_decisions_unprinted():
    figures = printed(deck(bench_edit=[("tran 30p 173.6n", "tran 30p 160n")]))
    assert "wrong_decisions" not in figures
    assert "az_residual_uv" in figures


def test_gate_that_never_moves_leaves_residual_unprinted():
    figures = printed(deck(cell_edit=[("v = (v(INP)-v(INN)+{inject})*v(PHI_SMP)/v(VDD)", "v = 0")]))
    assert figures["alpha_measured"] == pytest.approx(0.0, abs=1e-6)
    assert "az_residual_uv" not in figures


def test_swapped_gates_leave_residual_unprinted():
    figures = printed(deck(cell_edit=[("cazp AP GP", "cazp AP GM"), ("cazm VSS GM", "cazm VSS GP")]))
    assert figures["alpha_measured"] < 0
    assert "az_residual_uv" not in figures
