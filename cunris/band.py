"""Band overlap, coverage and Vtune search for the band bench."""

import math
from collections.abc import Mapping
from numbers import Integral, Real


class BandError(ValueError):
    """Bands or a tuning curve that cannot be judged."""


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
        raise BandError(f"{what} is {value!r}, not a finite number")
    return float(value)


def _checked(bands, least):
    if not isinstance(bands, Mapping):
        raise BandError(f"bands must map code to (f_low, f_high), not {type(bands).__name__}")
    if len(bands) < least:
        raise BandError(f"{len(bands)} codes given, at least {least} needed")
    for code in bands:
        if isinstance(code, bool) or not isinstance(code, Integral):
            raise BandError(f"code {code!r} is not an integer")

    codes = sorted(bands)
    for before, after in zip(codes, codes[1:]):
        if after != before + 1:
            raise BandError(f"codes jump from {before} to {after}")

    checked = {}
    for code in codes:
        try:
            low, high = bands[code]
        except (TypeError, ValueError):
            raise BandError(f"code {code}: {bands[code]!r} is not a (f_low, f_high) pair") from None
        low = _finite(low, f"code {code} low")
        high = _finite(high, f"code {code} high")
        if not low < high:
            raise BandError(f"code {code}: low {low:g} is not below high {high:g}")
        checked[code] = (low, high)
    return checked


def overlap_pct(bands):
    """Least overlap of adjacent codes as a share of the smaller span, in %."""
    bands = _checked(bands, 2)
    codes = list(bands)
    worst = math.inf
    for code in codes[:-1]:
        (low_a, high_a), (low_b, high_b) = bands[code], bands[code + 1]
        shared = min(high_a, high_b) - max(low_a, low_b)
        span = min(high_a - low_a, high_b - low_b)
        worst = min(worst, shared / span * 100)
    return worst


def coverage(bands):
    """Lowest low and highest high over all codes."""
    bands = _checked(bands, 1)
    return min(low for low, _ in bands.values()), max(high for _, high in bands.values())


def vtune_at(target, f_of_vtune, v_low=0.0, v_high=1.2, resolution=0.01, f_low=None, f_high=None,
             noise=1e-4, guess=None, slope=None, carry=None):
    """Vtune where a rising tuning curve reaches target, or None outside its range.

    A guess from a model of the curve is simulated first and narrows the bracket.
    With the model's slope there, Newton's step corrects the guess. A correction
    of at most carry (V) is taken as the answer without a further run; a larger
    one is simulated.
    """
    target = _finite(target, "target")
    lo = _finite(v_low, "v_low")
    hi = _finite(v_high, "v_high")
    resolution = _finite(resolution, "resolution")
    if not lo < hi:
        raise BandError(f"v_low {lo:g} is not below v_high {hi:g}")
    if resolution <= 0:
        raise BandError(f"resolution {resolution:g} is not positive")

    # Each call is a simulation, so the ends come from the caller when it has them.
    f_lo = _finite(f_of_vtune(lo) if f_low is None else f_low, f"f({lo:g})")
    f_hi = _finite(f_of_vtune(hi) if f_high is None else f_high, f"f({hi:g})")
    if f_hi < f_lo:
        raise BandError(
            f"frequency falls from {f_lo:g} at {lo:g} V to {f_hi:g} at {hi:g} V; "
            f"the tuning sense is swapped"
        )
    if not f_lo <= target <= f_hi:
        return None
    if f_hi == f_lo:
        return lo

    # Where the varactor saturates the curve is flat, and two runs can differ
    # by the measurement's own scatter (noise, relative to the target).
    margin = noise * abs(target)

    def inside(vtune):
        f_vtune = _finite(f_of_vtune(vtune), f"f({vtune:g})")
        if f_lo - margin <= f_vtune < f_lo:
            f_vtune = f_lo
        elif f_hi < f_vtune <= f_hi + margin:
            f_vtune = f_hi
        if not f_lo <= f_vtune <= f_hi:
            raise BandError(
                f"f({vtune:g}) = {f_vtune:g} lies outside {f_lo:g} to {f_hi:g}, "
                f"so the tuning curve is not monotonic"
            )
        return f_vtune

    def narrow(vtune):
        """Simulate vtune inside the bracket, keep it as a new end, and say whether it is the answer."""
        nonlocal lo, hi, f_lo, f_hi
        f_vtune = inside(vtune)
        if abs(f_vtune - target) <= (f_hi - f_lo) / (hi - lo) * resolution / 2:
            return True, f_vtune
        if f_vtune < target:
            lo, f_lo = vtune, f_vtune
        else:
            hi, f_hi = vtune, f_vtune
        return False, f_vtune

    # MODEL GUESS
    if guess is not None:
        guess = _finite(guess, "guess")
        if slope is not None and not _finite(slope, "slope") > 0:
            raise BandError(f"model slope {slope:g} is not positive")
        if lo < guess < hi:
            found, f_guess = narrow(guess)
            if found:
                return guess
            corrected = None if slope is None else guess + (target - f_guess) / slope
            if corrected is not None and lo < corrected < hi:
                if carry is not None and abs(corrected - guess) <= carry:
                    return corrected
                if narrow(corrected)[0]:
                    return corrected

    # ILLINOIS SEARCH
    # Regula falsi converges in a few simulations on a smooth tuning curve.
    # Halving the weight of a side that is kept twice stops the stall at the
    # flat ends of the varactor's C-V step.
    weight_lo = weight_hi = 1.0
    kept = None
    for _ in range(60):
        if hi - lo <= resolution:
            break
        f_a, f_b = f_lo - target, f_hi - target
        a, b = weight_lo * f_a, weight_hi * f_b
        middle = lo + a * (hi - lo) / (a - b) if a != b else 0.5 * (lo + hi)
        middle = min(max(middle, lo + 0.01 * (hi - lo)), hi - 0.01 * (hi - lo))
        f_middle = inside(middle)
        slope = (f_hi - f_lo) / (hi - lo)
        if abs(f_middle - target) <= slope * resolution / 2:
            return middle
        if f_middle < target:
            lo, f_lo = middle, f_middle
            weight_lo = 1.0
            weight_hi = weight_hi / 2 if kept == "hi" else 1.0
            kept = "hi"
        else:
            hi, f_hi = middle, f_middle
            weight_hi = 1.0
            weight_lo = weight_lo / 2 if kept == "lo" else 1.0
            kept = "lo"
    else:
        raise BandError(f"no Vtune within {resolution:g} V of {target:g} after 60 steps")

    if f_hi == f_lo:
        return 0.5 * (lo + hi)
    return lo + (target - f_lo) * (hi - lo) / (f_hi - f_lo)
