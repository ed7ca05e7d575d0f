#!/usr/bin/env python3
# ==========================================================================
# macro_post.py   flags, delay, calibration and trims of a macro run
# ==========================================================================
"""Reads the waveforms that benches/macro.sp writes and prints the macro's figures."""

import argparse
import math
import os
import pathlib
import sys

import macro_plan as plan

TRIM_BITS = 5
MID_CODE = 16


class WaveError(ValueError):
    """A waveform file that can't be read."""


def read_waves(path):
    """wrdata output with wr_singlescale and wr_vecnames: a header of names, then rows of numbers."""
    path = pathlib.Path(path)
    if not path.exists():
        raise WaveError(f"{path} is missing")
    lines = [line.split() for line in path.read_text().split("\n") if line.strip()]
    if len(lines) < 3:
        raise WaveError(f"{path} holds no waveform")
    names = [name.lower() for name in lines[0]]
    columns = {name: [] for name in names}
    for number, row in enumerate(lines[1:], 2):
        if len(row) != len(names):
            raise WaveError(f"{path}:{number}: {len(row)} values for {len(names)} names")
        try:
            values = [float(word) for word in row]
        except ValueError:
            raise WaveError(f"{path}:{number}: a value is not a number") from None
        for name, value in zip(names, values):
            columns[name].append(value)
    time = columns.get("time")
    if time is None or any(later < earlier for earlier, later in zip(time, time[1:])):
        raise WaveError(f"{path}: no rising time column")
    return columns


def vector(waves, name):
    for key in (name, f"v({name})"):
        if key in waves:
            return waves[key]
    raise WaveError(f"the waveforms hold no {name}")


def value_at(time, values, when):
    """Linear interpolation; a time outside the run is an error."""
    if not time[0] <= when <= time[-1]:
        raise WaveError(f"{when * 1e9:.3f} ns is outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    if time[high] == time[low]:
        return values[high]
    share = (when - time[low]) / (time[high] - time[low])
    return values[low] + share * (values[high] - values[low])


def crossings(time, values, level, rising=True, start=0.0):
    """Times after start where values pass level in the given direction, interpolated."""
    found = []
    for index in range(1, len(time)):
        if time[index] <= start:
            continue
        before, after = values[index - 1] - level, values[index] - level
        if (before < 0 <= after) if rising else (before > 0 >= after):
            share = before / (before - after)
            found.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return found


def calibration_cycles(waves, vdd):
    time = vector(waves, "time")
    release = crossings(time, vector(waves, "rst_n"), vdd / 2)
    if not release:
        return math.nan
    done = crossings(time, vector(waves, "cal_done"), vdd / 2, start=release[0])
    if not done:
        return math.nan
    edges = crossings(time, vector(waves, "clk"), vdd / 2, start=release[0])
    return sum(edge <= done[0] for edge in edges)


def flag_errors(waves, vdd, cycles, pattern, report=print):
    """Wrong flags at each search's sampling instant. A flag between 30 and 70% of vdd is wrong too."""
    time, wrong = vector(waves, "time"), 0
    for cycle in cycles:
        if cycle.kind not in plan.SEARCH_KINDS:
            continue
        expected = plan.expected_flags(cycle, pattern)
        for word in range(plan.WORDS):
            level = value_at(time, vector(waves, f"match{word}"), (cycle.edge + plan.SAMPLE) * 1e-9) / vdd
            seen = 1 if level > 0.7 else 0 if level < 0.3 else None
            if seen != expected[word]:
                wrong += 1
                report(f"  cycle {cycle.index} ({cycle.kind}, {cycle.note}): word {word} flag at {level:.2f} vdd, expected {expected[word]}")
    return wrong


def search_delay(waves, vdd, cycles, pattern):
    """Longest time from the launching clock edge to a flag that must rise, at half vdd."""
    time, clock, longest = vector(waves, "time"), vector(waves, "clk"), math.nan
    for cycle in cycles:
        expected = plan.expected_flags(cycle, pattern)
        if not any(expected):
            continue
        start = (cycle.edge - plan.PERIOD / 2) * 1e-9
        edge = crossings(time, clock, vdd / 2, start=start)
        if not edge:
            return math.nan
        for word in (word for word in range(plan.WORDS) if expected[word]):
            rise = crossings(time, vector(waves, f"match{word}"), vdd / 2, start=edge[0])
            if not rise or rise[0] > (cycle.edge + plan.PERIOD) * 1e-9:
                return math.nan
            delay = rise[0] - edge[0]
            longest = delay if math.isnan(longest) else max(longest, delay)
    return longest * 1e9


def search_energy(waves, vdd, cycles):
    """Supply energy over the one cycle of kind energy, from the launching edge to the next, in pJ.
    ngspice gives the supply's current as negative while it delivers."""
    time, current = vector(waves, "time"), vector(waves, "vdd#branch" if "vdd#branch" in waves else "i(vdd)")
    cycle = next(cycle for cycle in cycles if cycle.kind == "energy")
    start, stop = cycle.edge * 1e-9, (cycle.edge + plan.PERIOD) * 1e-9
    points = [(start, value_at(time, current, start))]
    points += [(when, amps) for when, amps in zip(time, current) if start < when < stop]
    points.append((stop, value_at(time, current, stop)))
    charge = sum((later[0] - earlier[0]) * (earlier[1] + later[1]) / 2 for earlier, later in zip(points, points[1:]))
    return abs(charge * vdd) * 1e12


def trim_codes(waves, vdd):
    codes = []
    for word in range(plan.WORDS):
        code = 0
        for bit in range(TRIM_BITS):
            level = vector(waves, f"trim{TRIM_BITS * word + bit}")[-1] / vdd
            if 0.3 <= level <= 0.7:
                return None
            code |= (level > 0.5) << bit
        codes.append(code)
    return codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--waves", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "macro_wave.txt"))
    parser.add_argument("--vdd", type=float, default=float(os.environ["SIGNOFF_VDD"]) if "SIGNOFF_VDD" in os.environ else None)
    args = parser.parse_args(argv)
    if args.vdd is None:
        parser.error("give --vdd or set SIGNOFF_VDD")
    waves = read_waves(args.waves)
    pattern, cycles = plan.read_pattern(), plan.schedule()

    print("flag errors:")
    wrong = flag_errors(waves, args.vdd, cycles, pattern)
    print(f"wrong_flags = {wrong}")
    print(f"cal_cycles = {calibration_cycles(waves, args.vdd)}")
    print(f"search_delay_ns = {search_delay(waves, args.vdd, cycles, pattern):.4f}")
    print(f"energy_pj = {search_energy(waves, args.vdd, cycles):.4f}")
    codes = trim_codes(waves, args.vdd)
    if codes is None:
        print("trim_distance = nan")
    else:
        for word, code in enumerate(codes):
            print(f"trim_code_w{word} = {code}")
        print(f"trim_distance = {max(abs(code - MID_CODE) for code in codes)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (WaveError, plan.CaseError) as error:
        print(f"Error: {error}", file=sys.stderr)
        sys.exit(1)
