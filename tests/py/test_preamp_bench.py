"""The preamplifier benches measured on a linear stand-in, against a second calculation."""
import os

import numpy as np
import pytest
from scipy.integrate import solve_ivp

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LOOP = os.path.join(ROOT, "benches", "preamp_loop.sp")
STEP = os.path.join(ROOT, "benches", "preamp_step.sp")
LINEAR = os.path.join(ROOT, "tests", "cases", "preamp_linear.spice")

# stand-in and bench values
GM, RO, CIN, COUT = 1.5e-3, 200e3, 0.2e-12, 0.1e-12
CLATCH, CAZ, RSWITCH = 30e-15, 1e-12, 500.0
VDD, VB = 3.3, 1.85
CO = COUT + CLATCH
CG = CAZ + CIN


@pytest.fixture(scope="module")
def figures():
    figures = spice.run(spice.bench_with_cell(LOOP, LINEAR, VDD))
    figures.update(spice.run(spice.bench_with_cell(STEP, LINEAR, VDD)))
    return figures


def loop_gain(frequency):
    s = 2j * np.pi * frequency
    gate_branch = RSWITCH + 1 / (s * CG)
    output_node = 1 / (1 / RO + s * CO + 1 / gate_branch)
    return GM * output_node / (1 + s * RSWITCH * CG)


def test_dc_gain(figures):
    assert figures["dc_gain_db"] == pytest.approx(20 * np.log10(abs(loop_gain(10.0))), abs=0.1)


def test_unity_gain_frequency_and_phase_margin(figures):
    frequency = np.logspace(6, 10, 40001)
    magnitude = np.abs(loop_gain(frequency))
    crossing = frequency[np.argmin(np.abs(magnitude - 1))]
    margin = 180 + np.degrees(np.angle(loop_gain(crossing)))
    assert figures["ugf_mhz"] == pytest.approx(crossing / 1e6, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(margin, abs=1.0)


def test_operating_point(figures):
    assert figures["idd_ua"] == pytest.approx(300.0, rel=1e-3)
    assert figures["vcm_out_v"] == pytest.approx(VB, abs=1e-3)
    assert figures["vds_in_v"] == pytest.approx(0.4, abs=1e-3)
    assert figures["vsd_load_v"] == pytest.approx(0.8, abs=1e-3)
    assert figures["headroom_v"] == pytest.approx(0.28, abs=1e-3)


@pytest.mark.parametrize("nodes, least", [
    ("tail=0.3 cascode=1.2 load=2.5", 0.06),
    ("tail=0.8 cascode=1.2 load=2.9", 0.02),
    ("tail=0.8 cascode=1.65 load=2.5", 0.04),
    ("tail=0.8 cascode=1.2 load=2.2", 0.07),
])
def test_headroom_takes_the_least_margin(nodes, least):
    with open(LINEAR) as handle:
        cell = handle.read().replace("tail=0.8 cascode=1.2 load=2.5", nodes)
    deck = spice.bench_with_cell(LOOP, LINEAR).replace(f".include {os.path.abspath(LINEAR)}", cell)
    assert spice.run(deck)["headroom_v"] == pytest.approx(least, abs=1e-3)


def pwl(points, time):
    times, values = zip(*points)
    return np.interp(time, times, values)


def simulate_step():
    """The step bench as a linear circuit, integrated by scipy."""
    vinn = VDD / 2
    a_points = [(0, vinn), (5e-9, vinn), (5.05e-9, vinn + 1e-3), (11.25e-9, vinn + 1e-3),
                (11.3e-9, vinn + 0.1), (17.5e-9, vinn + 0.1), (17.55e-9, vinn), (1, vinn)]
    slopes = [(b[1] - a[1]) / (b[0] - a[0]) for a, b in zip(a_points, a_points[1:])]

    def a_slope(time):
        for (start, _), (end, _), slope in zip(a_points, a_points[1:], slopes):
            if start <= time < end:
                return slope
        return 0.0

    # the switch opens below 1.55 V and closes above 1.75 V on a 50 ps ramp
    opens = 5e-9 + 0.05e-9 * (VDD - 1.55) / VDD
    closes = 17.5e-9 + 0.05e-9 * 1.75 / VDD

    def derivative(time, state):
        gp, gm, op, om = state
        switch = 1 / RSWITCH if (time < opens or time >= closes) else 1e-12
        differential = GM / 2 * (gp - gm)
        dgp = (switch * (om - gp) + CAZ * a_slope(time)) / CG
        dgm = switch * (op - gm) / CG
        dop = (differential - (op - VB) / RO + switch * (gm - op)) / CO
        dom = (-differential - (om - VB) / RO + switch * (gp - om)) / CO
        return [dgp, dgm, dop, dom]

    times = np.arange(0, 40e-9, 2e-12)
    solution = solve_ivp(derivative, (0, 40e-9), [VB] * 4, t_eval=times, method="Radau",
                         max_step=5e-12, rtol=1e-9, atol=1e-12)
    assert solution.success
    return times, solution.y[2] - solution.y[3]


def test_gain_at_strobe_and_settling(figures):
    times, difference = simulate_step()
    at = lambda time: np.interp(time, times, difference)
    gain = (at(11.25e-9) - at(5e-9)) / 1e-3
    step = abs(at(17.5e-9) - at(4.9e-9))
    error = np.abs(difference - at(4.9e-9))
    late = np.nonzero(error > 1e-3 * step)[0][-1]
    settle = (times[late] - 17.5e-9) * 1e9
    assert figures["gain_strobe"] == pytest.approx(gain, rel=0.02)
    assert figures["az_step_v"] == pytest.approx(step, rel=0.02)
    assert figures["az_settle_ns"] == pytest.approx(settle, abs=0.1)


NOISE = os.path.join(ROOT, "benches", "preamp_noise.sp")
BOLTZMANN, KELVIN = 1.380649e-23, 300.15


def test_noise_density():
    # the stand-in's only noise is the thermal noise of its two output resistors
    figures = spice.run(spice.bench_with_cell(NOISE, LINEAR, VDD))
    expected = np.sqrt(8 * BOLTZMANN * KELVIN / (RO * GM ** 2)) * 1e9
    for name in ("noise_1mhz_nv", "noise_10mhz_nv", "noise_100mhz_nv", "noise_1ghz_nv"):
        assert figures[name] == pytest.approx(expected, rel=0.01), name
