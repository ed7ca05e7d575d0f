# ==========================================================================
# predict.py   margin and match-line prediction from block figures
# ==========================================================================

import math
from dataclasses import dataclass

import margin_equations as eq

STACK_LEVELS = 13
RAMP_LEVELS  = 10
TRIM_CODES  = 32
COPIES      = 32


# --------------------------------------------------------------------------
# block figures
# --------------------------------------------------------------------------

@dataclass
class Race:
    sense_ns: float          # launching edge to sae at half supply
    sl_ns: float             # launching edge to the search lines at half supply
    idle_mv: float           # idle matched line at the sense instant
    held_mv: tuple           # the two held line levels
    charge_fc: tuple         # race charge into each held line up to the sense instant
    current_ua: tuple        # held current just before the sense instant


@dataclass
class Line:
    stack_v: list
    stack_ua: list           # one-bit miss stack current at each held level
    ramp_v: list
    ramp_ps: list            # bench-current ramp of a matched line through each level
    ramp_ua: float

    def capacitance(self):
        """C = I dt / dV between successive levels, placed at their midpoints."""
        levels, values = [], []
        for index in range(1, len(self.ramp_v)):
            rise = self.ramp_v[index] - self.ramp_v[index - 1]
            time = (self.ramp_ps[index] - self.ramp_ps[index - 1]) * 1e-12
            if time <= 0.0 or rise <= 0.0:
                raise eq.ModelError("the ramp's crossing times must rise")
            levels.append(0.5 * (self.ramp_v[index] + self.ramp_v[index - 1]))
            values.append(self.ramp_ua * 1e-6 * time / rise)
        return eq.Curve(levels, values)


@dataclass
class Latch:
    reference_mv: float
    ref_mv: list             # ref against vref at trim codes 0 to 31, search state
    ref_cal_mv: float        # ref against vref at code 16 in calibration
    integration_ps: float
    inner_mv: float


@dataclass
class Noise:
    frequencies: list
    pair_density: list       # input-referred, V/sqrt(Hz), while integrating
    reference_uv: float      # reference at the restore switch's opening


@dataclass
class Mismatch:
    ref15_mv: list
    ref16_mv: list
    refcal_mv: list
    source_ua: list
    stack_ua: list


# --------------------------------------------------------------------------
# parsing of the printed figures
# --------------------------------------------------------------------------

def race_from(values):
    return Race(values["sense_ns"], values["sl_ns"], values["idle_mv"],
                (values["held_low_mv"], values["held_high_mv"]),
                (values["q_low_fc"], values["q_high_fc"]),
                (values["i_low_ua"], values["i_high_ua"]))


RACE_NAMES = ["sense_ns", "sl_ns", "idle_mv", "held_low_mv", "held_high_mv",
              "q_low_fc", "q_high_fc", "i_low_ua", "i_high_ua"]

LINE_NAMES = (["ramp_ua"]
              + [f"{name}_{index}" for index in range(STACK_LEVELS) for name in ("stack_v", "stack_ua")]
              + [f"{name}_{index}" for index in range(RAMP_LEVELS) for name in ("ramp_v", "ramp_ps")])

LATCH_NAMES = (["vref_mv", "ref_cal_mv", "integration_ps", "inner_mv"]
               + [f"ref_mv_{code}" for code in range(TRIM_CODES)])

NOISE_NAMES = ["ref_noise_uv"]

MISMATCH_NAMES = [f"{name}_{index}" for index in range(COPIES)
                  for name in ("ref15_mv", "ref16_mv", "refcal_mv", "source_ua", "stack_ua")]

WORD_NAMES = ["match_mv", "miss_mv", "word_sense_ns"]


def line_from(values):
    pick = lambda name, count: [values[f"{name}_{index}"] for index in range(count)]
    return Line(pick("stack_v", STACK_LEVELS), pick("stack_ua", STACK_LEVELS),
                pick("ramp_v", RAMP_LEVELS), pick("ramp_ps", RAMP_LEVELS), values["ramp_ua"])


def latch_from(values):
    return Latch(values["vref_mv"], [values[f"ref_mv_{code}"] for code in range(TRIM_CODES)],
                 values["ref_cal_mv"], values["integration_ps"], values["inner_mv"])


def mismatch_from(values):
    pick = lambda name: [values[f"{name}_{index}"] for index in range(COPIES)]
    return Mismatch(pick("ref15_mv"), pick("ref16_mv"), pick("refcal_mv"),
                    pick("source_ua"), pick("stack_ua"))


# --------------------------------------------------------------------------
# model
# --------------------------------------------------------------------------

def match_lines(race, line):
    """V_match and V_miss at the sense instant, in volts, with the terms behind them."""
    capacitance_line = line.capacitance()
    # no voltage across the stack, no current through it
    stack = eq.Curve([0.0, *line.stack_v], [0.0, *(value * 1e-6 for value in line.stack_ua)])
    held = [level * 1e-3 for level in race.held_mv]
    charge = eq.Curve(held, [value * 1e-15 for value in race.charge_fc])
    current = eq.Curve(held, [value * 1e-6 for value in race.current_ua])

    # matched line: the idle step, then the race charge over the capacitance it crosses
    start = race.idle_mv * 1e-3
    match = start
    for _ in range(20):
        level = 0.5 * (start + match)
        duration = charge(level) / current(level)
        capacitance = capacitance_line.mean(start, match) if match > start else capacitance_line(start)
        match = eq.ramp_level(start, current(level), duration, capacitance)

    # one-bit miss: the stack current meets the source current at the settled level,
    # and the line settles there with the stack's incremental resistance
    top = line.stack_v[-1]
    if stack(top) > current(top):
        settled = eq.crossing(stack, current, 1e-6, top)
        resistance = settled / stack(settled)
        incremental = eq.slope_resistance(stack, settled)
    else:
        # A stack that never carries I_ML within the table is taken as the resistor
        # it is at the top level; one that carries nothing leaves a matched line.
        settled = top
        resistance = top / stack(top) if stack(top) > 0.0 else math.inf
        incremental = resistance
    duration = charge(settled) / current(settled)
    step_age = (race.sense_ns - race.sl_ns) * 1e-9
    miss = eq.settling_level(current(settled), resistance, capacitance_line(settled),
                             duration, start, step_age, incremental)

    return {
        "match": match,
        "miss": miss,
        "i_ml_ua": current(settled) * 1e6,
        "c_ml_ff": capacitance_line.mean(start, match) * 1e15,
        "race_ns": duration * 1e9,
        "r_stack_kohm": resistance * 1e-3,
        "tau_ps": incremental * capacitance_line(settled) * 1e12,
        "settled_mv": settled * 1e3,
    }


def residual_offset(latch, mismatch):
    """Residual-offset sigma in volts, with its terms."""
    lsb = (latch.ref_mv[0] - latch.ref_mv[-1]) / (TRIM_CODES - 1) * 1e-3
    centring = (latch.ref_cal_mv - latch.ref_mv[16]) * 1e-3
    steps = [(low - high) * 1e-3 for low, high in zip(mismatch.ref15_mv, mismatch.ref16_mv)]
    halves = [(cal - search) * 1e-3 for cal, search in zip(mismatch.refcal_mv, mismatch.ref16_mv)]
    _, step_sigma = eq.spread(steps)
    _, half_sigma = eq.spread(halves)
    terms = eq.residual_terms(lsb, step_sigma, centring, half_sigma)
    return eq.rss(*terms.values()), {"lsb": lsb, "centring_shift": centring, **terms}


def sense_noise(latch, noise, line_capacitance, temperature_c):
    """Noise sigma in volts: pair over its integration window, sampled reference and line."""
    pair = eq.window_noise(noise.frequencies, noise.pair_density, latch.integration_ps * 1e-12)
    reference = noise.reference_uv * 1e-6
    line = eq.sampled_noise(line_capacitance, temperature_c)
    return eq.rss(pair, reference, line), {"pair": pair, "reference": reference, "line": line}


def predict(race, line, latch, noise, mismatch, temperature_c, word=None):
    lines = match_lines(race, line)
    residual, residual_parts = residual_offset(latch, mismatch)
    sense, noise_parts = sense_noise(latch, noise, lines["c_ml_ff"] * 1e-15, temperature_c)
    reference = latch.reference_mv * 1e-3
    sigma = eq.rss(residual, sense)
    margin, side = eq.decision_margin(lines["match"], lines["miss"], reference, sigma)

    # spread of the lines from source and miss-stack mismatch
    source_mean, source_sigma = eq.spread(mismatch.source_ua)
    stack_mean, stack_sigma = eq.spread(mismatch.stack_ua)
    source_share = source_sigma / source_mean
    stack_share = stack_sigma / stack_mean
    match_spread = (lines["match"] - race.idle_mv * 1e-3) * source_share
    miss_spread = lines["miss"] * eq.rss(source_share, stack_share)
    margin_spread, side_spread = eq.decision_margin(
        lines["match"], lines["miss"], reference,
        eq.rss(sigma, match_spread), eq.rss(sigma, miss_spread))

    result = {
        "margin_sigma": margin,
        "margin_side": side,
        "margin_spread_sigma": margin_spread,
        "margin_spread_side": side_spread,
        "v_match_mv": lines["match"] * 1e3,
        "v_miss_mv": lines["miss"] * 1e3,
        "dv_model_mv": (lines["match"] - lines["miss"]) * 1e3,
        "vref_mv": reference * 1e3,
        "sigma_total_mv": sigma * 1e3,
        "sigma_residual_mv": residual * 1e3,
        "sigma_noise_mv": sense * 1e3,
        "lsb_mv": residual_parts["lsb"] * 1e3,
        "centring_shift_mv": residual_parts["centring_shift"] * 1e3,
        "quantization_mv": residual_parts["quantization"] * 1e3,
        "step_mismatch_mv": residual_parts["step_mismatch"] * 1e3,
        "centring_error_mv": residual_parts["centring_error"] * 1e3,
        "half_mismatch_mv": residual_parts["half_mismatch"] * 1e3,
        "noise_pair_mv": noise_parts["pair"] * 1e3,
        "noise_reference_mv": noise_parts["reference"] * 1e3,
        "noise_line_mv": noise_parts["line"] * 1e3,
        "integration_ps": latch.integration_ps,
        "match_spread_mv": match_spread * 1e3,
        "miss_spread_mv": miss_spread * 1e3,
        "sense_ns": race.sense_ns,
        "idle_mv": race.idle_mv,
        **{key: value for key, value in lines.items() if key not in ("match", "miss")},
    }
    if word is not None:
        transistor = word["match_mv"] - word["miss_mv"]
        result["v_match_transistor_mv"] = word["match_mv"]
        result["v_miss_transistor_mv"] = word["miss_mv"]
        result["dv_transistor_mv"] = transistor
        result["dv_error_pct"] = eq.agreement_pct(result["dv_model_mv"], transistor)
    return result
