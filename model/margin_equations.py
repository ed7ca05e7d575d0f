# ==========================================================================
# margin_equations.py   match-line, offset and noise equations
# ==========================================================================

import math

BOLTZMANN = 1.380649e-23


class ModelError(ValueError):
    pass


# --------------------------------------------------------------------------
# tables from the block runs
# --------------------------------------------------------------------------

class Curve:
    """A quantity tabulated against line level, interpolated linearly and held flat outside."""

    def __init__(self, levels, values):
        points = sorted(zip(levels, values))
        if len(points) < 2:
            raise ModelError("a curve needs at least two points")
        for level, value in points:
            if not (math.isfinite(level) and math.isfinite(value)):
                raise ModelError(f"curve point ({level!r}, {value!r}) is not finite")
        if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
            raise ModelError("curve levels must differ")
        self.levels = [point[0] for point in points]
        self.values = [point[1] for point in points]

    def __call__(self, level):
        if level <= self.levels[0]:
            return self.values[0]
        if level >= self.levels[-1]:
            return self.values[-1]
        for index in range(1, len(self.levels)):
            if level <= self.levels[index]:
                low, high = self.levels[index - 1], self.levels[index]
                share = (level - low) / (high - low)
                return self.values[index - 1] + share * (self.values[index] - self.values[index - 1])
        raise ModelError(f"level {level!r} not placed")

    def mean(self, start, end, steps=64):
        """Mean over [start, end] by the trapezoid rule."""
        if end == start:
            return self(start)
        width = (end - start) / steps
        total = 0.5 * (self(start) + self(end))
        total += sum(self(start + index * width) for index in range(1, steps))
        return total / steps


def slope_resistance(curve, level, delta=2e-3):
    """dV/dI of a current curve around a level."""
    rise = curve(level + delta) - curve(level - delta)
    if rise <= 0.0:
        raise ModelError(f"the current does not rise with the level near {level:.3f} V")
    return 2.0 * delta / rise


def crossing(first, second, low, high, tolerance=1e-7):
    """Level in [low, high] where two curves meet, by bisection."""
    difference = lambda level: first(level) - second(level)
    at_low, at_high = difference(low), difference(high)
    if at_low == 0.0:
        return low
    if at_low * at_high > 0.0:
        raise ModelError(f"the curves do not cross between {low} and {high}")
    for _ in range(200):
        middle = 0.5 * (low + high)
        at_middle = difference(middle)
        if at_low * at_middle <= 0.0:
            high = middle
        else:
            low, at_low = middle, at_middle
        if high - low < tolerance:
            break
    return 0.5 * (low + high)


# --------------------------------------------------------------------------
# match lines
# --------------------------------------------------------------------------

def ramp_level(start, current, duration, capacitance):
    """Matched line: V = V0 + I_ML t / C_ML."""
    if capacitance <= 0.0:
        raise ModelError("the line capacitance must be positive")
    return start + current * duration / capacitance


def settling_level(current, resistance, capacitance, duration, step, step_age, incremental=None):
    """One-bit miss: settles towards I_ML R_stack with tau = r C_ML; the search-line step decays alike.

    r is the stack's incremental resistance at the settled level, R_stack where none is given.
    """
    if incremental is None:
        incremental = resistance
    if resistance <= 0.0 or capacitance <= 0.0 or incremental <= 0.0:
        raise ModelError("stack resistance and line capacitance must be positive")
    if math.isinf(resistance):
        return step + current * duration / capacitance
    tau = incremental * capacitance
    return (-current * resistance * math.expm1(-duration / tau)
            + step * math.exp(-step_age / tau))


# --------------------------------------------------------------------------
# offset and noise
# --------------------------------------------------------------------------

def rss(*terms):
    return math.sqrt(sum(term * term for term in terms))


def quantization_sigma(step):
    """A uniform residual over one trim step."""
    return abs(step) / math.sqrt(12.0)


def residual_sigma(lsb, step_sigma, centring_shift, centring_sigma):
    """RMS residual after the successive-approximation trim.

    The residual is uniform over the local step D around the half-unit shift
    h, so its mean square is D^2/12 + (D/2 - h)^2. D has mean lsb and spread
    step_sigma, h has mean centring_shift and spread centring_sigma.
    """
    terms = residual_terms(lsb, step_sigma, centring_shift, centring_sigma)
    return rss(*terms.values())


def residual_terms(lsb, step_sigma, centring_shift, centring_sigma):
    if lsb <= 0.0:
        raise ModelError("the trim step must be positive")
    return {
        "quantization":   quantization_sigma(lsb),
        "step_mismatch":  step_sigma * math.sqrt(1.0 / 12.0 + 1.0 / 4.0),
        "centring_error": abs(lsb / 2.0 - centring_shift),
        "half_mismatch":  centring_sigma,
    }


def sampled_noise(capacitance, temperature_c):
    """kT/C of a node sampled by a switch, as an rms voltage."""
    if capacitance <= 0.0:
        raise ModelError("a sampled node needs a positive capacitance")
    return math.sqrt(BOLTZMANN * (temperature_c + 273.15) / capacitance)


def window_noise(frequencies, densities, window):
    """RMS of a noise density (V/sqrt(Hz)) seen through an integrator of length `window`.

    |H(f)|^2 = sinc^2(pi f T), so white noise of density S gives S^2 / (2 T).
    """
    if window <= 0.0:
        raise ModelError("the integration window must be positive")
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise ModelError("the noise spectrum needs matching frequency and density columns")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise ModelError("the noise spectrum's frequencies must rise")

    def weighted(frequency, density):
        argument = math.pi * frequency * window
        sinc = 1.0 if argument == 0.0 else math.sin(argument) / argument
        return density * density * sinc * sinc

    total = 0.0
    for index in range(1, len(frequencies)):
        low, high = frequencies[index - 1], frequencies[index]
        total += 0.5 * (weighted(low, densities[index - 1]) + weighted(high, densities[index])) * (high - low)
    return math.sqrt(total)


def spread(values):
    """Sample mean and standard deviation."""
    if len(values) < 2:
        raise ModelError("a spread needs at least two samples")
    mean = sum(values) / len(values)
    variance = sum((value - mean) ** 2 for value in values) / (len(values) - 1)
    return mean, math.sqrt(variance)


# --------------------------------------------------------------------------
# margin
# --------------------------------------------------------------------------

def decision_margin(match, miss, reference, sigma_match_side, sigma_miss_side=None):
    """Margin in sigma: the worse of V_match - Vref and Vref - V_miss over its own sigma."""
    if sigma_miss_side is None:
        sigma_miss_side = sigma_match_side
    if sigma_match_side <= 0.0 or sigma_miss_side <= 0.0:
        raise ModelError("margin sigmas must be positive")
    sides = {
        "match": (match - reference) / sigma_match_side,
        "miss":  (reference - miss) / sigma_miss_side,
    }
    side = min(sides, key=sides.get)
    return sides[side], side


def worst(results, figure, largest=False):
    """The corner of a {corner: {figure: value}} mapping with the least (or largest) `figure`."""
    if not results:
        raise ModelError("no corner to pick from")
    pick = max if largest else min
    corner = pick(results, key=lambda name: results[name][figure])
    return corner, results[corner][figure]


def agreement_pct(model, transistor, resolution=1.0):
    """|model - transistor| / |transistor|, in percent.

    A transistor figure under the resolution (a word that does not tell its lines
    apart) is compared against the resolution, so the figure stays finite.
    """
    if resolution <= 0.0:
        raise ModelError("the comparison needs a positive resolution")
    return 100.0 * abs(model - transistor) / max(abs(transistor), resolution)
