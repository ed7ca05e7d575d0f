#!/usr/bin/env python3
# ==========================================================================
# plots.py   datasheet curves from named simulation runs
# ==========================================================================
"""Draws the datasheet's curves into doc/, each from the run folder or record that it names.

    python3 doc/plots.py --run RUN --run-name NAME --waves WAVES --waves-name NAME
                         --delay doc/delay_temperature.csv --trim model/records/trim_transfer.csv
    python3 doc/plots.py --record-delay build/delay_temperature > doc/delay_temperature.csv
"""

import argparse
import csv
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
DOC = ROOT / "doc"
CORNERS = ["typical", "slow_cold", "fast_hot", "sf_hot", "fs_cold"]
VREF_MV = 300.0
RESIDUAL_LIMIT_MV = 3.0
DELAY_LIMIT_NS = 3.0
SWEEP_CONFIG = ROOT / "benches" / "delay_temperature.toml"

# race bench: launching edges of the one-bit miss (cycle 5) and the match (cycle 6)
MISS_EDGE_NS = 22.0
MATCH_EDGE_NS = 27.0
WINDOW_NS = (-0.2, 2.5)


class PlotError(Exception):
    pass


def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "figure.dpi": 100, "savefig.dpi": 100,
                         "axes.grid": True, "grid.alpha": 0.3})
    return plt


def save(figure, name):
    path = DOC / name
    figure.savefig(path, bbox_inches="tight")
    return path


# ---------------------------------------------------------------- match line
def read_race_wave(path):
    """wrdata without a common scale: time, v(ml), time, v(sae) on every line."""
    if not path.is_file():
        raise PlotError(f"{path}: no race waveform; rerun the race bench, which writes it")
    times, line, sense = [], [], []
    for text in path.read_text().splitlines():
        fields = text.split()
        if len(fields) != 4:
            raise PlotError(f"{path}: expected 4 columns, got {len(fields)}")
        times.append(float(fields[0]) * 1e9)
        line.append(float(fields[1]) * 1e3)
        sense.append(float(fields[3]))
    if len(times) < 100:
        raise PlotError(f"{path}: only {len(times)} points")
    return times, line, sense


def sense_instant(times, sense, start):
    """First rise of sae through half its swing after start, in ns."""
    half = 0.5 * max(sense)
    for index in range(1, len(times)):
        if times[index] > start and sense[index - 1] < half <= sense[index]:
            fraction = (half - sense[index - 1]) / (sense[index] - sense[index - 1])
            return times[index - 1] + fraction * (times[index] - times[index - 1])
    raise PlotError(f"sae never rises after {start} ns")


def plot_match_line(waves, waves_name, corners):
    plt = pyplot()
    figure, axes = plt.subplots(1, len(corners), figsize=(7.0, 2.8), sharey=True)
    for axis, corner in zip(axes, corners):
        times, line, sense = read_race_wave(waves / "spec" / "race" / corner / "race_wave.txt")
        for edge, label, style in ((MATCH_EDGE_NS, "full match", "-"), (MISS_EDGE_NS, "one-bit miss", "--")):
            window = [(t - edge, v) for t, v in zip(times, line) if WINDOW_NS[0] <= t - edge <= WINDOW_NS[1]]
            axis.plot([t for t, _ in window], [v for _, v in window], style, label=label)
            instant = sense_instant(times, sense, edge) - edge
            axis.axvline(instant, color="grey", linewidth=0.8)
        axis.axhline(VREF_MV, color="black", linewidth=0.8, linestyle=":")
        axis.text(WINDOW_NS[0] + 0.05, VREF_MV + 10, "vref", fontsize=7)
        axis.set_title(corner)
        axis.set_xlabel("time from launching edge (ns)")
    axes[0].set_ylabel("match line (mV)")
    axes[0].legend(loc="upper left", fontsize=7)
    figure.suptitle(f"Match line around the sense instant (grey), schematic, {waves_name}", fontsize=8, y=1.03)
    return save(figure, "match_line.png")


# ---------------------------------------------------------------- trim transfer
def plot_trim_transfer(path):
    if not path.is_file():
        raise PlotError(f"{path}: no trim transfer record, so the threshold against trim code "
                        "cannot be drawn")
    series, steps, failed = {}, {}, {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(row for row in handle if not row.startswith("#"))
        wanted = {"corner", "code", "transistor_mv", "transistor_step_mv", "state"}
        missing = wanted - set(reader.fieldnames or [])
        if missing:
            raise PlotError(f"{path}: missing columns {', '.join(sorted(missing))}")
        for record in reader:
            corner, code = record["corner"], int(record["code"])
            series.setdefault(corner, [])
            steps.setdefault(corner, [])
            if record["transistor_mv"]:
                series[corner].append((code, float(record["transistor_mv"])))
            if record["transistor_step_mv"]:
                steps[corner].append((code, float(record["transistor_step_mv"])))
            if record["state"] != "ok":
                failed.setdefault(corner, []).append(code)
    if not any(series.values()):
        raise PlotError(f"{path}: no measured threshold at any code")

    plt = pyplot()
    figure, (left, right) = plt.subplots(1, 2, figsize=(7.0, 2.8))
    for corner, points in series.items():
        codes = failed.get(corner, [])
        label = corner + (f" (failed at code {', '.join(map(str, codes))})" if codes else "")
        points.sort()
        left.plot([code for code, _ in points], [mv for _, mv in points], ".-", label=label,
                  markersize=3, linewidth=0.8)
        points = sorted(steps[corner])
        right.plot([code for code, _ in points], [mv for _, mv in points], ".-", markersize=3, linewidth=0.8)
    left.set_xlabel("trim code")
    left.set_ylabel("latch threshold against vref (mV)")
    left.legend(fontsize=6)
    right.set_xlabel("trim code")
    right.set_ylabel("step from the code below (mV)")
    right.set_ylim(bottom=0)
    name = path.relative_to(ROOT) if path.is_relative_to(ROOT) else path
    figure.suptitle(f"Threshold against trim code, schematic, from {name}", fontsize=8)
    figure.tight_layout()
    return save(figure, "trim_transfer.png")


# ---------------------------------------------------------------- residual offset
def sample_figures(run, figure, corner):
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    folders = sorted((run / "spec" / "offset").glob(f"{corner}_sample_*"),
                     key=lambda path: int(path.name.rsplit("_", 1)[1]))
    if not folders:
        raise PlotError(f"{run / 'spec' / 'offset'}: no sample runs at {corner}")
    result = []
    for folder in folders:
        log = folder / "run.log"
        if not log.is_file():
            raise PlotError(f"{log}: missing")
        found = pattern.findall(log.read_text(errors="replace"))
        result.append((int(folder.name.rsplit("_", 1)[1]), abs(float(found[-1])) if found else None))
    return result


def plot_residual(run, run_name):
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(6.0, 3.0))
    failed = []
    for position, corner in enumerate(CORNERS):
        residual = sample_figures(run, "residual_mv", corner)
        untrimmed = dict(sample_figures(run, "untrimmed_mv", corner))
        count = len(residual)
        for sample, value in residual:
            x = position + (sample - (count + 1) / 2) * 0.6 / count
            if value is None:
                failed.append(f"{corner} sample {sample}")
                continue
            axis.plot(x, value, "o", color="C0", markersize=3, label="after trim" if not position and sample == 1 else None)
            if untrimmed.get(sample) is not None:
                axis.plot(x, untrimmed[sample], "x", color="C1", markersize=3,
                          label="before trim" if not position and sample == 1 else None)
    axis.axhline(RESIDUAL_LIMIT_MV, color="red", linewidth=0.8)
    axis.text(4.3, RESIDUAL_LIMIT_MV + 2, "limit 3 mV", fontsize=7, color="red")
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel("offset magnitude (mV)")
    axis.legend(fontsize=7, loc="upper left")
    note = f"; no value: {', '.join(failed)}" if failed else ""
    axis.set_title(f"Latch offset of each mismatch sample, schematic, {run_name}{note}", fontsize=8)
    return save(figure, "residual_offset.png")


# ---------------------------------------------------------------- delay against temperature
def sweep_corners():
    with open(SWEEP_CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    return {corner["name"]: corner for corner in config["corner"]}


def record_delay(run):
    """Prints the sweep's figures as CSV, one corner a line."""
    corners = sweep_corners()
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise PlotError(f"{path}: no values table; the sweep did not finish")
    figures = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            figures.setdefault(record["where"], {})[record["row"]] = record
    print("# generated by `make delay-temperature` (signoff sim benches/delay_temperature.toml macro, "
          f"then python3 doc/plots.py --record-delay {run})")
    print("corner,process,vdd_v,temp_c,search_delay_ns,energy_pj,wrong_flags,netlist")
    for name, corner in corners.items():
        row = figures.get(name, {})
        delay = row.get("search_delay", {}).get("value", "")
        energy = row.get("energy", {}).get("value", "")
        flags = row.get("wrong_flags", {}).get("value", "")
        netlist = row.get("search_delay", {}).get("netlist", "")
        print(f"{name},{corner['process']},{corner['vdd']},{corner['temp']},{delay},{energy},{flags},{netlist}")
    missing = [name for name in corners if not figures.get(name, {}).get("search_delay")]
    if missing:
        raise PlotError(f"{path}: no search delay at {', '.join(missing)}")


def plot_delay(path):
    if not path.is_file():
        raise PlotError(f"{path}: no delay sweep record; run make delay-temperature")
    points = []
    with open(path, newline="") as handle:
        for record in csv.DictReader(row for row in handle if not row.startswith("#")):
            if record["search_delay_ns"]:
                points.append((float(record["temp_c"]), float(record["search_delay_ns"])))
    if not points:
        raise PlotError(f"{path}: no search delay")
    points.sort()
    plt = pyplot()
    figure, axis = plt.subplots(figsize=(4.5, 3.0))
    axis.plot([t for t, _ in points], [d for _, d in points], "o-", markersize=4)
    axis.axhline(DELAY_LIMIT_NS, color="red", linewidth=0.8)
    axis.set_ylim(0, DELAY_LIMIT_NS * 1.15)
    axis.set_xlabel("temperature (C)")
    axis.set_ylabel("search delay (ns)")
    axis.set_title("Search delay, slow process, 1.08 V, schematic, make delay-temperature", fontsize=8)
    return save(figure, "delay_temperature.png")


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", type=pathlib.Path, help="sign-off run folder with the offset samples")
    parser.add_argument("--run-name", help='its name, such as "CI run on 33cdd5f"')
    parser.add_argument("--waves", type=pathlib.Path, help="run folder of the race bench with race_wave.txt")
    parser.add_argument("--waves-name", help="its name")
    parser.add_argument("--corners", default="typical,sf_hot", help="race bench corners to draw")
    parser.add_argument("--delay", type=pathlib.Path, help="CSV of the delay sweep")
    parser.add_argument("--trim", type=pathlib.Path,
                        help="trim transfer record (corner, code, transistor_mv, transistor_step_mv, state)")
    parser.add_argument("--record-delay", type=pathlib.Path, metavar="SWEEP",
                        help="print the delay sweep's figures as CSV and exit")
    args = parser.parse_args(argv)

    if args.record_delay:
        try:
            record_delay(args.record_delay)
        except (PlotError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
            print(f"plots.py: {error}", file=sys.stderr)
            return 1
        return 0

    jobs = []
    if args.waves:
        jobs.append(("match line", lambda: plot_match_line(args.waves, args.waves_name or str(args.waves),
                                                           args.corners.split(","))))
    if args.run:
        jobs.append(("residual offset", lambda: plot_residual(args.run, args.run_name or str(args.run))))
    if args.delay:
        jobs.append(("delay against temperature", lambda: plot_delay(args.delay)))
    if args.trim:
        jobs.append(("trim transfer", lambda: plot_trim_transfer(args.trim)))
    if not jobs:
        parser.error("nothing to draw")

    # every curve is attempted, and any that fails makes the exit status non-zero
    failures = 0
    for title, job in jobs:
        try:
            path = job()
            print(f"plots.py: {title}: wrote {path.relative_to(ROOT)} ({path.stat().st_size // 1024} kB)")
        except (PlotError, OSError, ValueError, KeyError) as error:
            print(f"plots.py: {title}: {error}", file=sys.stderr)
            failures += 1
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
