"""The loop bench's band rule and preset solve (benches/loop.py), on counts and fits of known answer."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402


def search(counts):
    """Feed counts one band at a time, as the bench does, until the rule decides."""
    for k in range(len(counts)):
        chosen = loop.pick_band(counts[: k + 1])
        if chosen is not None:
            return chosen, k
    return None, len(counts) - 1


def test_nearer_of_the_first_count_above_256_and_the_band_below():
    # 247.5 is 8.5 from 256, 283.8 is 27.8: band 1. Swapped distances: band 2.
    assert search([199.5, 247.5, 283.8, 330]) == (1, 2)
    assert search([199.5, 228.2, 264.5, 330]) == (2, 2)


def test_search_stops_at_the_first_count_above_256():
    chosen, last = search([164.0, 201.7, 230.6, 253.5, 272.7, 300, 320, 340])
    assert (chosen, last) == (3, 4)


def test_band_zero_above_256_and_top_band_below():
    assert search([255.2 + 1, 318.3]) == (0, 0)
    assert search([100, 120, 140, 160, 180, 200, 220, 240]) == (7, 7)


def test_a_count_not_above_the_band_below_fails():
    with pytest.raises(loop.RunFailed):
        search([190, 218, 218, 275])
    with pytest.raises(loop.RunFailed):
        search([190, 251, 240, 275])


def test_solve_finds_the_voltage_on_the_fitted_curve():
    # f = 394.3 MHz + 316.1 MHz/V v - 52.7 MHz/V^2 v^2 gives 640 MHz at 0.9178 V (the tt fit of a loop run).
    fit = np.array([-52.73825623e6, 316.1202830e6, 394.2950658e6])
    assert loop.solve(fit, 640e6, 0.85) == pytest.approx(0.91777, abs=2e-4)
    assert loop.solve(fit, 600e6, 0.85) < loop.solve(fit, 640e6, 0.85)
    with pytest.raises(loop.RunFailed):
        loop.solve(fit, 2e9, 0.85)
