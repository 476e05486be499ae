"""The common-mode step bench measured on a second-order stand-in, against the closed form."""
import functools
import os
import re

import numpy as np
import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "preamp_cm.sp")
LINEAR = os.path.join(ROOT, "tests", "cases", "preamp_cm_linear.spice")

# bench and stand-in values
STEP, EDGE, LENGTH = 3e-3, 50e-12, 58e-9
TANK = ".param rt=1.5k lt=1.6u ct=1.6p\n"
RESISTANCE, FREQUENCY = 1500.0, 100e6
FIGURES = ("cm_overshoot_pct", "cm_settle_ns", "cm_step_mv")
# ngspice's echo drops the commas of the deck's messages
BELOW_FLOOR = "preamp_cm: common-mode step below 1 mV no figures"
STILL_MOVING = "preamp_cm: common mode still moving over the last 10 ns no figures"


def deck(damping=0.6, frequency=FREQUENCY, step=STEP, cell=None):
    """The bench on the stand-in, with the tank set for a damping and natural frequency."""
    omega = 2 * np.pi * frequency
    capacitance = 2 * damping / (RESISTANCE * omega)
    inductance = 1 / (omega ** 2 * capacitance)
    if cell is None:
        with open(LINEAR) as handle:
            cell = handle.read()
        assert TANK in cell
        cell = cell.replace(TANK, f".param rt={RESISTANCE} lt={inductance} ct={capacitance}\n")
    text = spice.bench_with_cell(BENCH, LINEAR)
    assert ".param vstep = 3m\n" in text
    text = text.replace(".param vstep = 3m\n", f".param vstep = {step}\n")
    return text.replace(f".include {os.path.abspath(LINEAR)}", cell)


def run(text):
    """Figures and the whole ngspice output of one run."""
    return spice.run_with_output(text)


def step_response(time, damping, omega):
    damped = omega * np.sqrt(1 - damping ** 2)
    ring = np.cos(damped * time) + damping / np.sqrt(1 - damping ** 2) * np.sin(damped * time)
    return np.where(time > 0, 1 - np.exp(-damping * omega * time) * ring, 0.0)


@functools.lru_cache(maxsize=None)
def ramp_response(damping, frequency=FREQUENCY):
    """Response to the bench's 50 ps ramp, from the start of the ramp to the end of the run."""
    resolution = 1e-13
    time = np.arange(0, LENGTH + resolution / 2, resolution)
    samples = int(round(EDGE / resolution))
    running = np.concatenate(([0.0], np.cumsum(step_response(time, damping, 2 * np.pi * frequency))))
    return time[samples:], (running[samples:-1] - running[:-samples - 1]) / samples


def closed_form(damping):
    """Overshoot in percent, settling to 1 % in ns and the swing over the last 10 ns, each against the final value."""
    time, response = ramp_response(damping)
    response = response / response[-1]
    outside = np.nonzero(np.abs(response - 1) > 0.01)[0][-1]
    tail = response[time >= LENGTH - 10e-9]
    return 100 * (response.max() - 1), time[outside] * 1e9, tail.max() - tail.min()


@pytest.mark.parametrize("damping", [0.35, 0.6])
@pytest.mark.parametrize("sign", [1, -1])
def test_overshoot_and_settling(damping, sign):
    figures, _ = run(deck(damping, step=sign * STEP))
    overshoot, settle, _ = closed_form(damping)
    textbook = 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping ** 2))
    print(f"damping {damping} step {sign * STEP * 1e3:+.0f} mV: overshoot {figures['cm_overshoot_pct']:.4f} % "
          f"against {overshoot:.4f} % (ideal step {textbook:.4f} %), settling {figures['cm_settle_ns']:.4f} ns "
          f"against {settle:.4f} ns, step {figures['cm_step_mv']:.6f} mV")
    assert figures["cm_overshoot_pct"] == pytest.approx(overshoot, rel=0.01)
    assert figures["cm_settle_ns"] == pytest.approx(settle, rel=0.01)
    assert figures["cm_step_mv"] == pytest.approx(sign * STEP * 1e3, rel=1e-5)


def test_common_mode_that_does_not_move_gives_no_figure():
    figures, output = run(deck(step=0))
    assert not set(FIGURES) & set(figures)
    assert BELOW_FLOOR in output


@pytest.mark.parametrize("step, printed", [(0.99e-3, False), (1.01e-3, True), (-0.99e-3, False), (-1.01e-3, True)])
def test_step_floor(step, printed):
    figures, output = run(deck(step=step))
    print(f"step {step * 1e3:+.2f} mV: {figures.get('cm_step_mv', 'no figure')}")
    assert all((name in figures) == printed for name in FIGURES)
    assert (BELOW_FLOOR in output) != printed
    if printed:
        assert figures["cm_step_mv"] == pytest.approx(step * 1e3, rel=1e-5)


@pytest.mark.parametrize("damping, printed", [(0.209, False), (0.214, True)])
def test_still_moving_at_the_end(damping, printed):
    # The closed form swings by 0.224 % and 0.196 % of the step over the last 10 ns, against 0.2 %.
    # The bench reads 0.213 % and 0.187 %, because its first sample falls 0.15 ns into the window
    # while the ringing decays.
    swing = closed_form(damping)[2]
    assert (swing < 2e-3) == printed
    figures, output = run(deck(damping))
    print(f"damping {damping}: closed-form swing {100 * swing:.4f} %, figures {sorted(figures)}")
    assert all((name in figures) == printed for name in FIGURES)
    assert (STILL_MOVING in output) != printed
    assert BELOW_FLOOR not in output


@pytest.mark.parametrize("port", ["GP", "GM", "OP", "OM", "VCM", "IBIAS", "VDD", "VSS"])
def test_stand_in_with_a_port_missing_fails(port):
    with open(LINEAR) as handle:
        cell = handle.read()
    ports = ".subckt floz_preamp GP GM OP OM VCM IBIAS VDD VSS\n"
    assert ports in cell
    cell = cell.replace(ports, re.sub(rf" {port}\b", "", ports, count=1))
    with pytest.raises(RuntimeError):
        spice.run(deck(cell=cell))


def test_stand_in_file_missing_fails():
    absent = os.path.join(ROOT, "tests", "cases", "absent_preamp_cm.spice")
    assert not os.path.exists(absent)
    with pytest.raises(RuntimeError):
        spice.run(spice.bench_with_cell(BENCH, absent))
