#!/usr/bin/env python3
# ==========================================================================
# results_table.py   electrical characteristics table from a sign-off run
# ==========================================================================
"""Writes doc/results.rst and the results block of README.md from one sign-off run folder.

    python3 doc/results_table.py RUN_FOLDER "RUN NAME" [--layout build/layout]
"""

import argparse
import csv
import json
import pathlib
import re
import sys
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
CONFIG = ROOT / "signoff" / "arisematch.toml"
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
CORNERS = ["typical", "slow_cold", "fast_hot", "sf_hot", "fs_cold"]

# ---------------------------------------------------------------- rows
# (parameter, signoff row, condition); a row of None is read from the layout
ROWS = [
    ("Search delay, key edge to valid flag", "search_delay_cold",    "slow process, 1.08 V, -40 C"),
    ("Search delay, key edge to valid flag", "search_delay_hot",     "slow process, 1.08 V, 125 C"),
    ("Search delay, key edge to valid flag", "search_delay_typical", "typical, 1.20 V, 27 C (stretch)"),
    ("Energy per search",                    "energy",               "typical, 1.20 V, 27 C"),
    ("Wrong match flags in 32 searches",     "wrong_flags",          "each corner"),
    ("Calibration cycles from reset release", "cal_cycles",          "each corner"),
    ("Residual offset after trim", "residual_offset",  "magnitude, 20 mismatch samples"),
    ("Offset before trim",     "offset_untrimmed",     "magnitude, 20 mismatch samples"),
    ("Decision margin",                      "margin",               "worst corner"),
    ("Trim step, calibrated code to the next", "latch_trim_step",      "each corner, no mismatch"),
    ("Write hold, word line off after clk falls", "write_hold",      "each corner"),
    ("Area, sense latch with trim",          None,                   "drawn, bounding box"),
    ("Area, race source",                    None,                   "drawn, bounding box"),
]
AREA_CELLS = {"Area, sense latch with trim": "sense_latch", "Area, race source": "ml_source"}


class RunError(Exception):
    pass


# ---------------------------------------------------------------- configuration
def load_specs():
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    specs = {}
    include = config.get("include")
    if include:
        with open(ROOT / include, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                specs[spec["name"]] = spec
    for spec in config.get("spec", []):
        specs[spec["name"]] = spec
    return specs


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    text = ", ".join(parts) if parts else "reported"
    return text + (" (stretch)" if spec.get("stretch") and parts else "")


# ---------------------------------------------------------------- run folder
def read_report(run):
    path = run / "report.json"
    if not path.is_file():
        raise RunError(f"{path}: no report")
    report = json.loads(path.read_text())
    items = {}
    for item in report.get("checks", {}).get("spec", {}).get("items", []):
        items[item["name"]] = item
    if not items:
        raise RunError(f"{path}: the report holds no spec items")
    return report, items


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise RunError(f"{path}: no values table")
    values = {}
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            values.setdefault(record["row"], []).append(record)
    return values


def netlist_of(run, cell):
    names = sorted(path.name for path in (run / "netlists").glob(f"{cell}.*.spice"))
    if not names:
        raise RunError(f"{run / 'netlists'}: no netlist of {cell}")
    kinds = {name.split(".")[1] for name in names}
    return "schematic" if kinds == {"schematic"} else "extracted"


def sample_figures(run, spec):
    """Per corner, the printed figure of each mismatch sample, None where a run printed none."""
    bench, figure = spec["figure"].split(".")
    pattern = re.compile(rf"^\s*{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    result = {}
    for corner in spec.get("corners", CORNERS):
        logs = sorted((run / "spec" / bench).glob(f"{corner}_sample_*/run.log"))
        if not logs:
            raise RunError(f"{run / 'spec' / bench}: no sample runs at {corner}")
        figures = []
        for log in logs:
            found = pattern.findall(log.read_text(errors="replace"))
            figures.append(abs(float(found[-1])) if found else None)
        result[corner] = figures
    return result


def layout_area(layout, cell):
    import klayout.db as db

    path = layout / f"{cell}.gds"
    if not path.is_file():
        raise RunError(f"{path}: no layout")
    gds = db.Layout()
    gds.read(str(path))
    box = gds.top_cell().dbbox()
    return box.width() * box.height()


# ---------------------------------------------------------------- table lines
def number(value):
    if value is None:
        return ""
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    return f"{value:.3g}" if abs(value) < 10 else f"{value:.1f}"


def judge(spec, values):
    if "min" not in spec and "max" not in spec:
        return "reported"
    low = min(values) >= spec["min"] if "min" in spec else True
    high = max(values) <= spec["max"] if "max" in spec else True
    return "met" if low and high else "missed"


def plain_row(item, records, spec):
    values = [float(record["value"]) for record in records]
    source = "/".join(sorted({record["netlist"] for record in records}))
    if not values:
        text = item["text"] if item else "not in this run"
        return "", "", "", "none", "not measured: " + text
    verdict = judge(spec, values)
    if len(values) == 1:
        return "", number(values[0]), "", source, verdict
    return number(min(values)), "", number(max(values)), source, verdict


def build_lines(run, layout):
    specs = load_specs()
    _, items = read_report(run)
    values = read_values(run)
    lines = []
    for parameter, row, condition in ROWS:
        if row is None:
            cell = AREA_CELLS[parameter]
            area = layout_area(layout, cell) if layout else None
            lines.append({"parameter": parameter, "condition": condition, "least": "",
                          "typical": number(round(area)) if area else "", "greatest": "",
                          "limit": "reported", "unit": "um2",
                          "source": "drawn layout" if area else "none",
                          "state": "reported" if area else "not given"})
            continue
        spec = specs[row]
        item = items.get(row)
        unit = spec.get("unit", "")
        if spec.get("samples"):
            source = netlist_of(run, "sense_latch")
            for corner, figures in sample_figures(run, spec).items():
                present = [figure for figure in figures if figure is not None]
                missing = len(figures) - len(present)
                note = f"{len(present)} of {len(figures)} samples"
                if present:
                    verdict = judge(spec, present) + ("" if not missing else f", {note}")
                else:
                    verdict = "no value"
                lines.append({"parameter": parameter, "condition": f"{condition}, {corner}",
                              "least": number(min(present)) if present else "", "typical": "",
                              "greatest": number(max(present)) if present else "",
                              "limit": limit_text(spec), "unit": unit,
                              "source": source, "state": verdict})
            continue
        least, typical, greatest, source, verdict = plain_row(item, values.get(row, []), spec)
        lines.append({"parameter": parameter, "condition": condition, "least": least,
                      "typical": typical, "greatest": greatest, "limit": limit_text(spec),
                      "unit": unit, "source": source, "state": verdict})
    return lines


# ---------------------------------------------------------------- writers
COLUMNS = [("parameter", "Parameter"), ("condition", "Condition"), ("least", "Min"),
           ("typical", "Value"), ("greatest", "Max"), ("limit", "Limit"), ("unit", "Unit"),
           ("source", "Netlist"), ("state", "State")]


def rst_table(lines):
    header = [title for _, title in COLUMNS]
    rows = [[line[key] or "" for key, _ in COLUMNS] for line in lines]
    widths = [max(len(cell) for cell in column) for column in zip(header, *rows)]
    widths = [max(width, 1) for width in widths]
    rule = "  ".join("=" * width for width in widths)

    def text(cells):
        return "  ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    # an empty first cell would end the rst table early, so it gets a placeholder
    out = [rule, text(header), rule]
    for cells in rows:
        out.append(text([cells[0] or ".."] + [cell or "-" for cell in cells[1:]]))
    out.append(rule)
    return out


def markdown_table(lines):
    out = ["| " + " | ".join(title for _, title in COLUMNS) + " |",
           "|" + "---|" * len(COLUMNS)]
    for line in lines:
        out.append("| " + " | ".join(line[key] for key, _ in COLUMNS) + " |")
    return out


def write_rst(path, lines, name, command):
    body = [
        f".. Generated by {command}. Edit doc/results_table.py, not this file.",
        "",
        f"The figures below are those of the {name}. Min and Max span the corners or samples",
        "named in the condition, and Value is the figure of a row at one corner. The Netlist",
        "column says whether the figure comes from the schematic, the extracted layout, the",
        "model or the drawn layout itself.",
        "",
    ]
    body += rst_table(lines)
    path.write_text("\n".join(body) + "\n")


def write_readme(path, lines, name, command):
    text = path.read_text()
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RunError(f"{path}: the results block markers are missing or out of order")
    block = [BEGIN, f"<!-- generated by `{command}` -->", "",
             f"Figures of the {name}, written by doc/results_table.py.", ""]
    block += markdown_table(lines) + ["", END]
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    path.write_text(head + "\n".join(block) + tail)


# ---------------------------------------------------------------- main
def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("run", type=pathlib.Path, help="sign-off run folder holding report.json")
    parser.add_argument("name", help='name of the run, such as "CI run on 33cdd5f"')
    parser.add_argument("--layout", type=pathlib.Path, default=None,
                        help="folder of the drawn GDS, for the area rows")
    parser.add_argument("--rst", type=pathlib.Path, default=ROOT / "doc" / "results.rst")
    parser.add_argument("--readme", type=pathlib.Path, default=ROOT / "README.md")
    args = parser.parse_args(argv)

    command = f'python3 doc/results_table.py {args.run} "{args.name}"'
    if args.layout:
        command += f" --layout {args.layout}"
    try:
        lines = build_lines(args.run, args.layout)
        write_rst(args.rst, lines, args.name, command)
        write_readme(args.readme, lines, args.name, command)
    except (RunError, OSError, ValueError, KeyError) as error:
        print(f"results_table.py: {error}", file=sys.stderr)
        return 1
    print(f"results_table.py: wrote {args.rst} and the results block of {args.readme}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
