#!/usr/bin/env python3
# ==========================================================================
# trim_transfer.py   latch threshold against trim code, model and transistors
# ==========================================================================

import argparse
import csv
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import margin_equations as eq
import predict
import simulate

PROJECT = Path(__file__).resolve().parent.parent
PARTS   = PROJECT / "build" / "records"
RECORD  = PROJECT / "model" / "records" / "trim_transfer.csv"
CORNERS = ["typical", "slow_cold", "fast_hot", "sf_hot", "fs_cold"]
COLUMNS = ["corner", "code", "model_mv", "transistor_mv", "difference_mv",
           "model_step_mv", "transistor_step_mv", "state"]

# a step outside half to one and a half of the mean step is a failure of the trim
STEP_BOUNDS = (0.5, 1.5)


# --------------------------------------------------------------------------
# one corner, as a command bench
# --------------------------------------------------------------------------

def thresholds(log):
    """Transistor threshold at each code; None where the bisection saw one outcome."""
    found = {}
    for line in log.splitlines():
        match = simulate.VALUE_LINE.match(line)
        if not match or not match.group(1).startswith("threshold_mv_"):
            continue
        code = int(match.group(1).rsplit("_", 1)[1])
        if code in found:
            raise simulate.ParseError(f"threshold at code {code} printed twice")
        text = match.group(2)
        if text == "none":
            found[code] = None
            continue
        found[code] = simulate.parse_values(f"value = {text}", ["value"])["value"]
    missing = [code for code in range(predict.TRIM_CODES) if code not in found]
    if missing:
        raise simulate.ParseError(f"no threshold at codes {missing}")
    return found


def rows_for(corner_name, model, transistor):
    mean_step = (model[0] - model[-1]) / (predict.TRIM_CODES - 1)
    rows = []
    for code in range(predict.TRIM_CODES):
        measured = transistor[code]
        model_step = model[code - 1] - model[code] if code else None
        measured_step = None
        if code and measured is not None and transistor[code - 1] is not None:
            measured_step = transistor[code - 1] - measured
        state = "ok"
        if measured is None:
            state = "failed: bisection saw one outcome"
        elif measured_step is not None:
            low, high = (bound * mean_step for bound in STEP_BOUNDS)
            if not low <= measured_step <= high:
                state = f"failed: step outside {STEP_BOUNDS[0]} to {STEP_BOUNDS[1]} of {mean_step:.3f} mV"
        rows.append({
            "corner": corner_name,
            "code": code,
            "model_mv": f"{model[code]:.3f}",
            "transistor_mv": "" if measured is None else f"{measured:.3f}",
            "difference_mv": "" if measured is None else f"{measured - model[code]:.3f}",
            "model_step_mv": "" if model_step is None else f"{model_step:.3f}",
            "transistor_step_mv": "" if measured_step is None else f"{measured_step:.3f}",
            "state": state,
        })
    return rows


def run_corner():
    corner = simulate.Corner.from_environment()
    latch = simulate.run_and_parse("model_latch.sp", corner, predict.LATCH_NAMES, stdcells=True)
    model = [latch[f"ref_mv_{code}"] for code in range(predict.TRIM_CODES)]
    folder = corner.folder / "model_trim"
    log = simulate.run_deck(simulate.compose("model_trim.sp", corner, stdcells=True), folder,
                            timeout=3600)
    rows = rows_for(corner.name, model, thresholds(log))

    PARTS.mkdir(parents=True, exist_ok=True)
    with open(PARTS / f"trim_transfer_{corner.name}.csv", "w", newline="") as handle:
        writer = csv.DictWriter(handle, COLUMNS, lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)

    differences = [abs(float(row["difference_mv"])) for row in rows if row["difference_mv"]]
    offsets = [float(row["difference_mv"]) for row in rows if row["difference_mv"]]
    failures = sum(1 for row in rows if row["state"] != "ok")
    print(f"trim_failures = {failures}")
    if offsets:
        mean = sum(offsets) / len(offsets)
        print(f"offset_mean_mv = {abs(mean):.3f}")
        print(f"offset_spread_mv = {max(offsets) - min(offsets):.3f}")
        print(f"worst_difference_mv = {max(differences):.3f}")
    return 0


# --------------------------------------------------------------------------
# record of all corners
# --------------------------------------------------------------------------

def merge(corners):
    rows, absent = [], []
    for name in corners:
        path = PARTS / f"trim_transfer_{name}.csv"
        if not path.is_file():
            absent.append(name)
            rows += [{"corner": name, "code": code, "state": "failed: no run at this corner"}
                     for code in range(predict.TRIM_CODES)]
            continue
        with open(path, newline="") as handle:
            rows += list(csv.DictReader(handle))
    RECORD.parent.mkdir(parents=True, exist_ok=True)
    with open(RECORD, "w", newline="") as handle:
        handle.write("# generated by `make trim-transfer` (model/trim_transfer.py through "
                     "signoff sim model/records.toml trim_transfer), schematic latch\n")
        handle.write("# model_mv: ref against vref in DC; transistor_mv: threshold by bisection "
                     "in search cycles on a matched line of 16 cells; both against vref\n")
        writer = csv.DictWriter(handle, COLUMNS, restval="", lineterminator="\n")
        writer.writeheader()
        writer.writerows(rows)
    failures = sum(1 for row in rows if row["state"] != "ok")
    print(f"{RECORD.relative_to(PROJECT)}: {len(rows)} rows, {failures} failed"
          + (f", no run at {', '.join(absent)}" if absent else ""))

    # worst corner for the transistor step against the model's
    errors = {}
    for row in rows:
        if row.get("transistor_step_mv") and row.get("model_step_mv"):
            error = abs(float(row["transistor_step_mv"]) - float(row["model_step_mv"]))
            entry = errors.setdefault(row["corner"], {"step_error_mv": 0.0})
            entry["step_error_mv"] = max(entry["step_error_mv"], error)
    if errors:
        corner, error = eq.worst(errors, "step_error_mv", largest=True)
        print(f"largest step error against the model: {error:.3f} mV at {corner}")
    return 0


def main():
    parser = argparse.ArgumentParser(description="latch threshold against trim code")
    parser.add_argument("--merge", nargs="*", metavar="CORNERS",
                        help="join the corners' parts (names, or one comma-separated list) into the record")
    arguments = parser.parse_args()
    try:
        if arguments.merge is not None:
            corners = [name for entry in arguments.merge for name in entry.split(",") if name]
            return merge(corners or CORNERS)
        return run_corner()
    except (simulate.SimulationError, simulate.ParseError, eq.ModelError) as error:
        print(f"trim transfer: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
