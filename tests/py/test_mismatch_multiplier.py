"""How the kit's mismatch treats m= and mult= on a device line, with models loaded as signoff loads them."""
import statistics

import pytest

import spice

PAIRS = 40


def pair_sigma(instance, seed=7):
    """Sigma in mV of the VGS difference of PAIRS nfet diode pairs at 10 uA."""
    lines = ["mismatch of matched pairs", spice.header(mismatch=True, seed=seed).rstrip()]
    for index in range(PAIRS):
        for side in "ab":
            lines.append(f"i{side}{index} 0 g{side}{index} 10u")
            lines.append(f"x{side}{index} g{side}{index} g{side}{index} 0 0 sky130_fd_pr__nfet_g5v0d10v5 {instance}")
    lines += [".control", "set num_threads=1", "op"]
    for index in range(PAIRS):
        lines += [f"let d{index} = (v(ga{index})-v(gb{index}))*1e3", f"print d{index}"]
    lines += [".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n")
    return statistics.stdev(figures[f"d{index}"] for index in range(PAIRS))


@pytest.fixture(scope="module")
def sigmas():
    return {name: pair_sigma(instance) for name, instance in {
        "single": "w=4 l=0.5", "m4": "w=4 l=0.5 m=4", "mult4": "w=4 l=0.5 mult=4", "wide": "w=16 l=0.5"}.items()}


def test_m_draws_one_sample_for_all_copies(sigmas):
    # m=4 keeps the sigma of one w=4 device, not the half that four independent fingers would give
    print(sigmas)
    assert sigmas["m4"] == pytest.approx(sigmas["single"], rel=0.05)


def test_mult_and_width_average(sigmas):
    assert sigmas["mult4"] == pytest.approx(sigmas["wide"], rel=0.05)
    assert sigmas["wide"] == pytest.approx(sigmas["single"] / 2, rel=0.15)
