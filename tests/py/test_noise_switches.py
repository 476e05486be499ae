"""Sampled noise of floz_azcomp on the kit's switches against the same comparator with resistor switches."""
import os
import re

import pytest

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCH = os.path.join(ROOT, "benches", "noise.sp")
RESISTORS = os.path.join(ROOT, "tests", "cases", "switches_resistors_noise.spice")
CELLS = ("floz_preamp", "floz_latch", "floz_switches", "floz_caps", "floz_clkbuf", "floz_azcomp")

# gates closed in each static state of the bench; eq closes only on the reset pulse
COMPARE_GATES = ("ss", "ds")
AUTO_ZERO_GATES = ("sa", "da", "fp", "fm")

# The kit's fully-on nfet_g5v0d10v5 reads low in .noise, 4.1 against 5.6 nV/rtHz of 4kT/gds in the
# design notes. With resistors of the same on-resistance the switches carry about a quarter of the
# sampled power at tt and 27 C, so a kit that read half their power would give a ratio near 0.94.
# We hold the kit's figure within 10 % of the resistor version, in either direction.
RATIO_BAND = (0.9, 1.1)


def deck(control=None, switches=None):
    """benches/noise.sp on the generated cells at tt and 27 C, as signoff builds it."""
    with open(BENCH) as handle:
        title, body = handle.read().split("\n", 1)
    line = ".include phasegen.sp"
    assert body.count(line) == 1
    body = body.replace(line, f".include {os.path.join(ROOT, 'benches', 'phasegen.sp')}")
    if control is not None:
        body, count = re.subn(r"^\.control$.*^\.endc$", control, body, flags=re.M | re.S)
        assert count == 1

    includes = []
    for cell in CELLS:
        if cell == "floz_switches" and switches is not None:
            includes.append(switches)
        else:
            includes.append(f".include {os.path.join(ROOT, 'cells', cell + '.spice')}")
    return "\n".join([title, spice.header().rstrip("\n"), ".param vdd=3.3", *includes, body])


def on_resistance_lines(gates):
    lines = []
    for gate in gates:
        nfet = f"@m.xdut.xswitch.x{gate}n.msky130_fd_pr__nfet_g5v0d10v5[gds]"
        pfet = f"@m.xdut.xswitch.x{gate}p.msky130_fd_pr__pfet_g5v0d10v5[gds]"
        lines += [f"let ron_{gate}_ohm = 1/(abs({nfet})+abs({pfet}))", f"print ron_{gate}_ohm"]
    return lines


@pytest.fixture(scope="module")
def on_resistance():
    """On-resistance of every closed gate at its own bias, from gds of both devices at the bench's
    operating point in each state."""
    control = "\n".join([
        ".control", "set num_threads=1", "op", *on_resistance_lines(COMPARE_GATES),
        "alter vaz dc = $&supply", "alter vazd dc = $&supply", "alter vsmp dc = 0",
        "op", *on_resistance_lines(AUTO_ZERO_GATES), ".endc"])
    figures = spice.run(deck(control=control))
    return {gate: figures[f"ron_{gate}_ohm"] for gate in COMPARE_GATES + AUTO_ZERO_GATES}


def resistor_cell(resistance):
    with open(RESISTORS) as handle:
        cell = handle.read()
    for gate, ohm in resistance.items():
        cell, count = re.subn(rf"\b{gate}_r=\S+", f"{gate}_r={ohm:.6g}", cell)
        assert count == 1, gate
    return cell


def test_sampled_noise_against_resistor_switches(on_resistance):
    for gate, ohm in on_resistance.items():
        assert 100 < ohm < 1000, (gate, ohm)
    kit = spice.run(deck())
    resistors = spice.run(deck(switches=resistor_cell(on_resistance)))

    print("on-resistance at the bias (Ohm): "
          + ", ".join(f"{gate} {ohm:.1f}" for gate, ohm in on_resistance.items()))
    print(f"{'':14}{'kit':>10}{'resistors':>11}{'ratio':>8}")
    for name in ("alpha_charge", "sampled_uv", "compare_uv", "vn_mv"):
        print(f"{name:14}{kit[name]:10.4g}{resistors[name]:11.4g}{kit[name] / resistors[name]:8.3f}")

    ratio = kit["sampled_uv"] / resistors["sampled_uv"]
    assert RATIO_BAND[0] <= ratio <= RATIO_BAND[1]
