# ==========================================================================
# equations.py   square-law, gm/ID and capacitance extraction
# ==========================================================================

import math
from dataclasses import dataclass


# --------------------------------------------------------------------------
# square law
# --------------------------------------------------------------------------

@dataclass(frozen=True)
class SquareLaw:
    kprime: float        # A/V^2, mu * Cox
    vt: float            # V
    width: float         # any unit, same as length
    length: float

    def current(self, vgs):
        overdrive = vgs - self.vt
        if overdrive <= 0.0:
            return 0.0
        return 0.5 * self.kprime * (self.width / self.length) * overdrive ** 2


def fit_square_law(point_a, point_b, width, length):
    """Fit sqrt(Id) = sqrt(k' W / (2 L)) (Vgs - Vt) through two (Vgs, Id) points.

    Voltages and currents are magnitudes, so a PMOS is fitted like an NMOS.
    """
    (vgs_low, id_low), (vgs_high, id_high) = sorted([point_a, point_b])
    for value in (vgs_low, id_low, vgs_high, id_high, width, length):
        if not math.isfinite(value):
            raise ValueError(f"square-law fit got a non-finite value {value!r}")
    if width <= 0.0 or length <= 0.0:
        raise ValueError("square-law fit needs a positive width and length")
    if id_low <= 0.0 or id_high <= 0.0:
        raise ValueError("square-law fit needs two positive currents")
    if vgs_high - vgs_low <= 0.0 or id_high <= id_low:
        raise ValueError("square-law fit needs two distinct points with current rising with Vgs")

    slope = (math.sqrt(id_high) - math.sqrt(id_low)) / (vgs_high - vgs_low)
    vt = vgs_low - math.sqrt(id_low) / slope
    kprime = 2.0 * slope ** 2 * length / width
    return SquareLaw(kprime=kprime, vt=vt, width=width, length=length)


def fit_residual(fit, vgs, id_measured):
    """Relative error (Id_measured - Id_fit) / Id_measured at one bias point."""
    if not (math.isfinite(id_measured) and id_measured > 0.0):
        raise ValueError(f"residual needs a positive measured current, got {id_measured!r}")
    return (id_measured - fit.current(vgs)) / id_measured


# --------------------------------------------------------------------------
# gm/ID
# --------------------------------------------------------------------------

def gm_over_id(id_below, id_at, id_above, step):
    """gm/ID from a central difference over Vgs +- step."""
    if step <= 0.0:
        raise ValueError("gm/ID needs a positive step")
    if not (id_at > 0.0 and id_below > 0.0 and id_above > 0.0):
        raise ValueError("gm/ID needs positive currents around the bias point")
    gm = (id_above - id_below) / (2.0 * step)
    return gm / id_at


# --------------------------------------------------------------------------
# capacitance
# --------------------------------------------------------------------------

def junction_coefficients(c_base, c_more_area, c_more_perimeter, area_step, perimeter_step):
    """Area and perimeter capacitance from a base device and two widened copies."""
    if area_step <= 0.0 or perimeter_step <= 0.0:
        raise ValueError("junction steps must be positive")
    per_area = (c_more_area - c_base) / area_step
    per_perimeter = (c_more_perimeter - c_base) / perimeter_step
    return per_area, per_perimeter


def plate_coefficients(size_a, c_a, size_b, c_b):
    """Area and perimeter parts of C = Ca * w * l + Cp * 2 (w + l) from two plates.

    size_a and size_b are (w, l) pairs. Their perimeter-to-area ratios must differ.
    """
    area_a, perimeter_a = size_a[0] * size_a[1], 2.0 * (size_a[0] + size_a[1])
    area_b, perimeter_b = size_b[0] * size_b[1], 2.0 * (size_b[0] + size_b[1])
    determinant = area_a * perimeter_b - area_b * perimeter_a
    if abs(determinant) <= 1e-9 * area_a * perimeter_b:
        raise ValueError("plate sizes must differ in perimeter-to-area ratio")
    per_area = (c_a * perimeter_b - c_b * perimeter_a) / determinant
    per_perimeter = (area_a * c_b - area_b * c_a) / determinant
    return per_area, per_perimeter
