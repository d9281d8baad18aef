import math

import pytest

from cunris.band import BandError, coverage, overlap_pct, vtune_at

MAX_CALLS = math.ceil(math.log2(1.2 / 0.01)) + 2


class Counted:
    def __init__(self, function):
        self.function = function
        self.calls = 0

    def __call__(self, vtune):
        self.calls += 1
        return self.function(vtune)


# OVERLAP AND COVERAGE

def test_overlap_known_answer():
    # shared 63.5 - 62.0 = 1.5 GHz over the smaller span of 3.5 GHz
    bands = {0: (62.0, 66.0), 1: (60.0, 63.5)}
    assert overlap_pct(bands) == pytest.approx(1.5 / 3.5 * 100)


def test_overlap_negative_when_bands_part():
    bands = {0: (62.0, 66.0), 1: (59.0, 61.0)}
    assert overlap_pct(bands) == pytest.approx(-50.0)


# Pair overlaps are 50%, 20% and 40% of a 5 GHz span.
UNEQUAL = {0: (65.0, 70.0), 1: (62.5, 67.5), 2: (58.5, 63.5), 3: (55.5, 60.5)}


def test_worst_pair_found_in_any_position():
    assert overlap_pct(UNEQUAL) == pytest.approx(20.0)

    # the same bands mirrored put the worst pair at the other end
    mirrored = {3 - code: band for code, band in UNEQUAL.items()}
    assert overlap_pct(mirrored) == pytest.approx(20.0)

    first = {0: (62.5, 67.5), 1: (58.5, 63.5), 2: (55.5, 60.5)}
    last = {0: (65.0, 70.0), 1: (62.5, 67.5), 2: (58.5, 63.5)}
    assert overlap_pct(first) == pytest.approx(20.0)
    assert overlap_pct(last) == pytest.approx(20.0)


def test_overlap_ignores_insertion_order():
    reversed_bands = dict(reversed(list(UNEQUAL.items())))
    assert overlap_pct(reversed_bands) == pytest.approx(20.0)


def test_coverage():
    assert coverage(UNEQUAL) == (55.5, 70.0)


@pytest.mark.parametrize(
    "bands",
    [
        {},
        {0: (60.0, 64.0)},
        {0: (62.0, 66.0), 2: (58.0, 62.0)},
        {0: (62.0, 66.0), 1: (63.0, 60.0)},
        {0: (62.0, 66.0), 1: (60.0, 60.0)},
        {0: (62.0, math.nan), 1: (60.0, 63.0)},
        {0: (62.0, 66.0), 1: (-math.inf, 63.0)},
        {0: (62.0, 66.0), 1: ("60", 63.0)},
        {0: (62.0, 66.0), 1: (60.0,)},
        {"0": (62.0, 66.0), "1": (60.0, 63.0)},
        [(62.0, 66.0), (60.0, 63.0)],
    ],
)
def test_overlap_refused(bands):
    with pytest.raises(BandError):
        overlap_pct(bands)


def test_coverage_refused():
    with pytest.raises(BandError):
        coverage({0: (62.0, 66.0), 2: (58.0, 62.0)})
    with pytest.raises(BandError):
        coverage({0: (66.0, 62.0)})


# VTUNE SEARCH

def test_vtune_linear():
    curve = Counted(lambda v: 58.0 + 5.0 * v)
    assert vtune_at(61.0, curve) == pytest.approx(0.6, abs=0.01)
    assert curve.calls <= MAX_CALLS


def test_vtune_nonlinear():
    # varactor-like curve whose inverse is v = ((f - 57) / 6)^2 - 0.1
    curve = Counted(lambda v: 57.0 + 6.0 * math.sqrt(v + 0.1))
    for target in (59.0, 61.0, 62.8):
        curve.calls = 0
        expected = ((target - 57.0) / 6.0) ** 2 - 0.1
        assert vtune_at(target, curve) == pytest.approx(expected, abs=0.01)
        assert curve.calls <= MAX_CALLS


def test_vtune_reuses_given_ends():
    curve = Counted(lambda v: 58.0 + 5.0 * v)
    vtune = vtune_at(61.0, curve, f_low=58.0, f_high=64.0)
    assert vtune == pytest.approx(0.6, abs=0.01)
    assert curve.calls <= MAX_CALLS - 2


def test_vtune_ends_are_not_simulated_again():
    seen = []

    def curve(v):
        seen.append(v)
        return 58.0 + 5.0 * v

    vtune_at(61.0, curve, f_low=58.0, f_high=64.0)
    assert 0.0 not in seen and 1.2 not in seen


@pytest.mark.parametrize("target", [57.9, 64.1])
def test_vtune_outside_range_is_none(target):
    curve = Counted(lambda v: 58.0 + 5.0 * v)
    assert vtune_at(target, curve) is None
    assert curve.calls <= 2


def test_vtune_at_the_ends():
    curve = lambda v: 58.0 + 5.0 * v
    assert vtune_at(58.0, curve) == pytest.approx(0.0, abs=0.01)
    assert vtune_at(64.0, curve) == pytest.approx(1.2, abs=0.01)


def test_vtune_falling_curve_refused():
    with pytest.raises(BandError, match="swapped"):
        vtune_at(61.0, lambda v: 64.0 - 5.0 * v)


def test_vtune_non_finite_refused():
    with pytest.raises(BandError):
        vtune_at(61.0, lambda v: math.nan)


def test_vtune_non_monotonic_refused():
    with pytest.raises(BandError, match="monotonic"):
        vtune_at(61.0, lambda v: 58.0 + 5.0 * v if v != 0.6 else 70.0)


def test_vtune_flat_top_within_scatter():
    # Saturated varactor: the curve is flat above 0.9 V, and one run there
    # reads 0.7 MHz above the run at 1.2 V.
    def curve(v):
        f = 58.0 + 3.4 * min(v, 0.9) / 0.9
        return f + 0.0007 if 0.9 < v < 1.2 else f

    vtune = vtune_at(61.3, curve)
    assert vtune == pytest.approx(0.9 * 3.3 / 3.4, abs=0.01)


def test_vtune_scatter_beyond_noise_refused():
    # The same flat top, but one run reads 50 MHz above the run at 1.2 V.
    def curve(v):
        f = 58.0 + 3.4 * min(v, 0.9) / 0.9
        return f + 0.05 if 0.9 < v < 1.2 else f

    with pytest.raises(BandError, match="monotonic"):
        vtune_at(61.3, curve)


# SEARCH FROM A MODEL GUESS

def test_vtune_good_guess_takes_one_run():
    curve = Counted(lambda v: 58.0 + 5.0 * v)
    assert vtune_at(61.0, curve, f_low=58.0, f_high=64.0, guess=0.601) == pytest.approx(0.6, abs=0.01)
    assert curve.calls == 1


@pytest.mark.parametrize("guess, most", [(0.30, 3), (0.40, 3), (0.75, MAX_CALLS + 1)])
def test_vtune_guess_on_either_side_narrows_the_bracket(guess, most):
    curve = Counted(lambda v: 57.0 + 6.0 * math.sqrt(v + 0.1))
    expected = ((61.0 - 57.0) / 6.0) ** 2 - 0.1
    assert vtune_at(61.0, curve, f_low=curve.function(0.0), f_high=curve.function(1.2),
                    guess=guess) == pytest.approx(expected, abs=0.01)
    assert curve.calls <= most


@pytest.mark.parametrize("guess", [-0.5, 0.0, 1.2, 3.0])
def test_vtune_guess_outside_the_bracket_is_not_run(guess):
    curve = Counted(lambda v: 58.0 + 5.0 * v)
    assert vtune_at(61.0, curve, f_low=58.0, f_high=64.0, guess=guess) == pytest.approx(0.6, abs=0.01)
    assert curve.calls <= MAX_CALLS


def test_vtune_garbled_guess_refused():
    with pytest.raises(BandError):
        vtune_at(61.0, lambda v: 58.0 + 5.0 * v, guess=float("nan"))


def test_vtune_guess_off_a_non_monotonic_curve_refused():
    with pytest.raises(BandError):
        vtune_at(61.0, lambda v: 70.0 if 0.3 < v < 0.5 else 58.0 + 5.0 * v, f_low=58.0, f_high=64.0, guess=0.4)


def test_vtune_guess_with_the_model_slope_takes_two_runs():
    # the guess misses by 20 mV, and the model's slope corrects it
    curve = Counted(lambda v: 57.0 + 6.0 * math.sqrt(v + 0.1))
    expected = ((61.0 - 57.0) / 6.0) ** 2 - 0.1
    slope = 3.0 / math.sqrt(expected + 0.1)
    assert vtune_at(61.0, curve, f_low=curve.function(0.0), f_high=curve.function(1.2),
                    guess=expected - 0.02, slope=slope) == pytest.approx(expected, abs=0.005)
    assert curve.calls == 2


@pytest.mark.parametrize("slope", [0.0, -4.0, float("inf")])
def test_vtune_bad_model_slope_refused(slope):
    with pytest.raises(BandError):
        vtune_at(61.0, lambda v: 58.0 + 5.0 * v, f_low=58.0, f_high=64.0, guess=0.5, slope=slope)


def test_vtune_small_correction_is_carried_by_the_model():
    # the model's slope is 10% off, so the carried answer lands 2 mV away
    curve = Counted(lambda v: 58.0 + 5.0 * v)
    assert vtune_at(61.0, curve, f_low=58.0, f_high=64.0, guess=0.58, slope=5.5,
                    carry=0.025) == pytest.approx(0.6, abs=0.005)
    assert curve.calls == 1


def test_vtune_large_correction_is_simulated():
    curve = Counted(lambda v: 58.0 + 5.0 * v)
    assert vtune_at(61.0, curve, f_low=58.0, f_high=64.0, guess=0.55, slope=5.0,
                    carry=0.025) == pytest.approx(0.6, abs=0.005)
    assert curve.calls == 2
