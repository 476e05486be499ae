"""A trip-point search must see one mismatch sample through alterparam and reset."""
import os

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
DECK = os.path.join(ROOT, "tests", "cases", "mismatch_reset.sp")


def run(seed, mismatch):
    with open(DECK) as handle:
        title, body = handle.read().split("\n", 1)
    return spice.run(title + "\n" + spice.header(seed=seed, mismatch=mismatch) + body)


def test_sample_held_across_reset():
    figures = run(seed=1, mismatch=True)
    assert figures["second_ua"] == figures["first_ua"]
    assert figures["third_ua"] == figures["first_ua"]


def test_mismatch_is_drawn_and_follows_the_seed():
    nominal = run(seed=1, mismatch=False)["first_ua"]
    first = run(seed=1, mismatch=True)["first_ua"]
    other = run(seed=7, mismatch=True)["first_ua"]
    assert abs(first - nominal) > 1e-3 * nominal
    assert abs(other - first) > 1e-3 * nominal
