#!/usr/bin/env python3
# ==========================================================================
# bench.py   model bench: block runs, model, transistor word
# ==========================================================================

import json
import math
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import margin_equations as eq
import predict
import simulate

PRINTED = [
    ("margin_sigma",          "{:.2f}"),
    ("margin_spread_sigma",   "{:.2f}"),
    ("dv_error_pct",          "{:.2f}"),
    ("dv_model_mv",           "{:.1f}"),
    ("dv_transistor_mv",      "{:.1f}"),
    ("v_match_mv",            "{:.1f}"),
    ("v_miss_mv",             "{:.1f}"),
    ("v_match_transistor_mv", "{:.1f}"),
    ("v_miss_transistor_mv",  "{:.1f}"),
    ("sigma_residual_mv",     "{:.3f}"),
    ("sigma_noise_mv",        "{:.3f}"),
    ("lsb_mv",                "{:.3f}"),
    ("step_mismatch_mv",      "{:.3f}"),
    ("centring_error_mv",     "{:.3f}"),
    ("half_mismatch_mv",      "{:.3f}"),
    ("noise_pair_mv",         "{:.3f}"),
    ("noise_reference_mv",    "{:.3f}"),
    ("noise_line_mv",         "{:.3f}"),
    ("integration_ps",        "{:.1f}"),
    ("match_spread_mv",       "{:.2f}"),
    ("miss_spread_mv",        "{:.2f}"),
    ("i_ml_ua",               "{:.2f}"),
    ("c_ml_ff",               "{:.1f}"),
    ("r_stack_kohm",          "{:.2f}"),
    ("race_ns",               "{:.3f}"),
    ("sense_ns",              "{:.3f}"),
    ("idle_mv",               "{:.1f}"),
]


# --------------------------------------------------------------------------
# block runs
# --------------------------------------------------------------------------

def pair_spectrum(corner):
    path = corner.folder / "model_noise" / "pair_noise.txt"
    if not path.is_file():
        raise simulate.ParseError(f"{path} was not written")
    rows = simulate.parse_table(path.read_text(), 2)
    return [row[0] for row in rows], [row[1] for row in rows]


def run_blocks(corner):
    race = simulate.run_and_parse("model_race.sp", corner, predict.RACE_NAMES, stdcells=True)
    line = simulate.run_and_parse("model_line.sp", corner, predict.LINE_NAMES)
    latch = simulate.run_and_parse("model_latch.sp", corner, predict.LATCH_NAMES, stdcells=True)
    inner = latch["inner_mv"] * 1e-3
    noise = simulate.run_and_parse("model_noise.sp", corner, predict.NOISE_NAMES,
                                   params={"inner": f"{inner:.4f}"})
    mismatch = simulate.run_and_parse("model_mismatch.sp", corner, predict.MISMATCH_NAMES,
                                      mismatch=True)
    frequencies, densities = pair_spectrum(corner)
    return (predict.race_from(race), predict.line_from(line), predict.latch_from(latch),
            predict.Noise(frequencies, densities, noise["ref_noise_uv"]),
            predict.mismatch_from(mismatch))


def main():
    started = time.time()
    try:
        corner = simulate.Corner.from_environment()
        if corner.temperature is None:
            raise simulate.SimulationError("SIGNOFF_TEMP is unset")
        blocks = run_blocks(corner)
        word = simulate.run_and_parse("model_word.sp", corner, predict.WORD_NAMES, stdcells=True)
        result = predict.predict(*blocks, corner.temperature, word)
    except (simulate.SimulationError, simulate.ParseError, eq.ModelError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        return 1

    (corner.folder / "model.json").write_text(json.dumps(result, indent=2) + "\n")
    print(f"model bench at {corner.name}: margin limited by the {result['margin_side']} side; "
          f"sense noise is an estimate from .noise at frozen bias points, since ngspice has no "
          f"periodic noise analysis")
    for name, style in PRINTED:
        if math.isfinite(result[name]):
            print(f"{name} = {style.format(result[name])}")
        else:
            print(f"{name} is unbounded at this corner (no current through the miss stack)")
    print(f"model bench took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
