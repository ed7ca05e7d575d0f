#!/usr/bin/env python3
# ==========================================================================
# characterize.py   kit MOS and cap_cmim record per corner
# ==========================================================================

import argparse
import json
import math
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import equations
from ngspice_runner import DONE_MARKER, kit_models, run_and_parse, simulator_version

PROJECT = Path(__file__).resolve().parent.parent
WORKERS = 2


# --------------------------------------------------------------------------
# conditions
# --------------------------------------------------------------------------

# (L, W) in um: logic and switches, latch input pair, mirrors
GEOMETRIES = ((0.13, 1.0), (0.5, 2.0), (1.0, 4.0))

# Both fit points are set by drain current per square (Id L / W), not by
# Vgs, so they stay at one inversion level while Vt moves over the corners.
# They bracket the 2.5 to 10 uA per square at which the analog devices run.
FIT_DENSITY_UA = {"nmos": (3.0, 12.0), "pmos": (1.5, 6.0)}

SWEEP_STEP_MV   = 2
GM_STEP_MV      = 4
TABLE_START_MV  = 200
TABLE_STEP_MV   = 20


@dataclass(frozen=True)
class GateDrive:
    polarity: str
    width: float         # um
    length: float        # um
    current: float       # A
    use: str


GATE_DRIVES = (
    GateDrive("pmos", 4.0, 1.0, 10e-6, "bias diode and one race-source mirror unit"),
    GateDrive("pmos", 4.0, 1.0, 20e-6, "race-source mirror at the full race current"),
    GateDrive("pmos", 2.0, 0.5, 10e-6, "sense latch input pair"),
    GateDrive("nmos", 1.0, 0.5, 20e-6, "race-source dummy sink diode"),
)

# junction test device, um and um^2
JUNCTION_WIDTH          = 1.0
JUNCTION_LENGTH         = 0.13
JUNCTION_AREA           = 0.34
JUNCTION_PERIMETER      = 2.68
JUNCTION_AREA_STEP      = 10.0
JUNCTION_PERIMETER_STEP = 20.0
JUNCTION_BIAS_FRACTIONS = (0.0, 0.5, 1.0)

MIM_SIZES    = ((10.0, 10.0), (30.0, 30.0))
AC_FREQUENCY = 1e6

PROCESSES       = ("tt", "ss", "ff", "sf", "fs")
PASSIVE_CORNERS = ("typ", "wcs", "bcs")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    cap: str

    @property
    def mos_section(self):
        return f"mos_{self.process}"

    @property
    def cap_section(self):
        return f"cap_{self.cap}"


# --------------------------------------------------------------------------
# configuration
# --------------------------------------------------------------------------

def read_config(path):
    with open(path, "rb") as handle:
        data = tomllib.load(handle)
    if "kit" not in data:
        raise ValueError(f"{path}: no kit given")
    tables = data.get("corner")
    if not tables:
        raise ValueError(f"{path}: no [[corner]] tables")

    corners = []
    for table in tables:
        for key in ("name", "process", "vdd", "temp"):
            if key not in table:
                raise ValueError(f"{path}: corner {table.get('name', '?')} has no {key}")
        if table["process"] not in PROCESSES:
            raise ValueError(f"{path}: corner {table['name']} has unknown process {table['process']!r}")
        cap = table.get("cap", "typ")
        if cap not in PASSIVE_CORNERS:
            raise ValueError(f"{path}: corner {table['name']} has unknown cap corner {cap!r}")
        corners.append(Corner(table["name"], table["process"], float(table["vdd"]),
                              float(table["temp"]), cap))
    return data["kit"], corners


# --------------------------------------------------------------------------
# deck
# --------------------------------------------------------------------------

def tag(polarity, length):
    return f"{polarity[0]}{round(length * 100):03d}"


def diffusion(width):
    """Kit end-of-finger source and drain: w x 0.34u and 2 (w + 0.34u)."""
    area = width * 0.34
    perimeter = 2.0 * (width + 0.34)
    return f"as={area:.4g}p ad={area:.4g}p ps={perimeter:.4g}u pd={perimeter:.4g}u"


def fit_currents(polarity, width, length):
    low, high = FIT_DENSITY_UA[polarity]
    squares = width / length
    return low * 1e-6 * squares, high * 1e-6 * squares


def table_rows_mv(vdd):
    last = round(vdd * 1000) - GM_STEP_MV
    return list(range(TABLE_START_MV, last + 1, TABLE_STEP_MV))


def sample_points_mv(vdd):
    points = set()
    for row in table_rows_mv(vdd):
        points.update((row - GM_STEP_MV, row, row + GM_STEP_MV))
    return sorted(points)


def junction_biases(vdd):
    return [fraction * vdd for fraction in JUNCTION_BIAS_FRACTIONS]


JUNCTION_VARIANTS = {
    "base":      (JUNCTION_AREA, JUNCTION_PERIMETER),
    "area":      (JUNCTION_AREA + JUNCTION_AREA_STEP, JUNCTION_PERIMETER),
    "perimeter": (JUNCTION_AREA, JUNCTION_PERIMETER + JUNCTION_PERIMETER_STEP),
}


def junction_node(polarity, bias_index, variant):
    return f"j{polarity[0]}{bias_index}{variant[0]}"


def netlist(corner, kit):
    vds = corner.vdd / 2.0
    lines = [
        f"* characterizer, {corner.name}: {corner.mos_section}, {corner.cap_section}, "
        f"{corner.vdd:g} V, {corner.temp:g} C",
        f".lib {kit.mos_library} {corner.mos_section}",
        f".lib {kit.cap_library} {corner.cap_section}",
        f".temp {corner.temp:g}",
        "",
        "* supplies and gate sweeps",
        f"VDD  vdd 0  {corner.vdd:g}",
        "VGN  gn  0  0",
        "VSGP vdd gp 0",
        "",
        f"* square law and gm/ID, |Vds| = {vds:g} V",
    ]
    for length, width in GEOMETRIES:
        n, p = tag("nmos", length), tag("pmos", length)
        size = f"w={width:g}u l={length:g}u ng=1 {diffusion(width)}"
        lines += [
            f"VD{n.upper()} d{n} 0 {vds:g}",
            f"XM{n.upper()} d{n} gn 0 0 {kit.nmos} {size}",
            f"VD{p.upper()} vdd d{p} {vds:g}",
            f"XM{p.upper()} d{p} gp vdd vdd {kit.pmos} {size}",
        ]

    lines += ["", "* gate drive, diode connected"]
    for index, drive in enumerate(GATE_DRIVES):
        size = f"w={drive.width:g}u l={drive.length:g}u ng=1 {diffusion(drive.width)}"
        if drive.polarity == "nmos":
            lines += [f"IGD{index} vdd gd{index} {drive.current:g}",
                      f"XGD{index} gd{index} gd{index} 0 0 {kit.nmos} {size}"]
        else:
            lines += [f"IGD{index} gd{index} 0 {drive.current:g}",
                      f"XGD{index} gd{index} gd{index} vdd vdd {kit.pmos} {size}"]

    # A diode node fed by a current source starts singular at -40 C, and
    # ngspice only recovers by gmin stepping, so each one gets a nodeset.
    guesses = [f"v(gd{index})={0.6 if drive.polarity == 'nmos' else corner.vdd - 0.6:g}"
               for index, drive in enumerate(GATE_DRIVES)]
    lines.append(".nodeset " + " ".join(guesses))

    lines += ["", "* junctions, devices off, drain reverse biased"]
    for bias_index, reverse in enumerate(junction_biases(corner.vdd)):
        for variant, (area, perimeter) in JUNCTION_VARIANTS.items():
            geometry = (f"w={JUNCTION_WIDTH:g}u l={JUNCTION_LENGTH:g}u ng=1 as={JUNCTION_AREA:g}p "
                        f"ad={area:g}p ps={JUNCTION_PERIMETER:g}u pd={perimeter:g}u")
            n = junction_node("nmos", bias_index, variant)
            p = junction_node("pmos", bias_index, variant)
            lines += [
                f"V{n.upper()} {n} 0 dc {reverse:g} ac 1",
                f"X{n.upper()} {n} 0 0 0 {kit.nmos} {geometry}",
                f"V{p.upper()} {p} 0 dc {corner.vdd - reverse:g} ac 1",
                f"X{p.upper()} {p} vdd vdd vdd {kit.pmos} {geometry}",
            ]

    lines += ["", "* cap_cmim plates"]
    for index, (width, length) in enumerate(MIM_SIZES):
        lines += [f"VC{index} c{index} 0 dc 0 ac 1",
                  f"XC{index} c{index} 0 {kit.mim} w={width:g}u l={length:g}u"]
    return lines


def control_block(corner):
    """Analyses and prints, with the names that they print."""
    lines, names = [".control"], []

    # sweeps, fit points and gm/ID samples
    samples = sample_points_mv(corner.vdd)
    for polarity, source in (("nmos", "VGN"), ("pmos", "VSGP")):
        lines.append(f"dc {source} 0 {corner.vdd:g} {SWEEP_STEP_MV / 1000.0:g}")
        for length, width in GEOMETRIES:
            t = tag(polarity, length)
            low, high = fit_currents(polarity, width, length)
            lines += [
                f"let id{t} = -i(vd{t})",
                f"meas dc {t}_vg1 when id{t}={low:.6g}",
                f"meas dc {t}_vg2 when id{t}={high:.6g}",
                f"let {t}_vmid = ({t}_vg1 + {t}_vg2) / 2",
                f"print {t}_vmid",
                f"meas dc {t}_idmid find id{t} at=$&{t}_vmid",
            ]
            names += [f"{t}_vg1", f"{t}_vg2", f"{t}_vmid", f"{t}_idmid"]
            for millivolts in samples:
                name = f"{t}_id_{millivolts:04d}"
                lines.append(f"meas dc {name} find id{t} at={millivolts / 1000.0:g}")
                names.append(name)

    # gate drive
    lines.append("op")
    for index, drive in enumerate(GATE_DRIVES):
        name = f"gd{index}_vgs"
        gate = f"v(gd{index})" if drive.polarity == "nmos" else f"v(vdd) - v(gd{index})"
        lines += [f"let {name} = {gate}", f"print {name}"]
        names.append(name)

    # capacitance, C = Im(I) / omega
    lines.append(f"ac lin 1 {AC_FREQUENCY:g} {AC_FREQUENCY:g}")
    nodes = [junction_node(polarity, bias_index, variant)
             for polarity in ("nmos", "pmos")
             for bias_index in range(len(JUNCTION_BIAS_FRACTIONS))
             for variant in JUNCTION_VARIANTS]
    nodes += [f"c{index}" for index in range(len(MIM_SIZES))]
    for node in nodes:
        name = f"cap_{node}"
        lines += [f"let {name} = -imag(i(v{node})) / (2 * pi * {AC_FREQUENCY:g})", f"print {name}"]
        names.append(name)

    lines += [f"echo {DONE_MARKER}", ".endc"]
    return lines, names


def build_deck(corner, kit):
    """Return the deck text and the names that its control block prints."""
    control, names = control_block(corner)
    deck = "\n".join(netlist(corner, kit) + [""] + control + [".end", ""])
    return deck, names


# --------------------------------------------------------------------------
# record
# --------------------------------------------------------------------------

def significant(value, digits=5):
    return float(f"{value:.{digits}g}")


def square_law_entry(polarity, length, width, vds, values):
    t = tag(polarity, length)
    low, high = fit_currents(polarity, width, length)
    point_low = (values[f"{t}_vg1"], low)
    point_high = (values[f"{t}_vg2"], high)
    fit = equations.fit_square_law(point_low, point_high, width, length)

    vmid, id_mid = values[f"{t}_vmid"], values[f"{t}_idmid"]
    residual = equations.fit_residual(fit, vmid, id_mid)
    margin = vds - (point_high[0] - fit.vt)
    if margin <= 0.0:
        raise ValueError(f"upper fit point leaves saturation (|Vds| - Vov = {margin:.3f} V)")

    return {
        "w_um":                width,
        "l_um":                length,
        "vds_v":               significant(vds),
        "points":              [{"vgs_v": significant(v), "id_ua": significant(i * 1e6)}
                                for v, i in (point_low, point_high)],
        "kprime_ua_per_v2":    significant(fit.kprime * 1e6),
        "vt_v":                significant(fit.vt),
        "interior":            {"vgs_v": significant(vmid),
                                "id_measured_ua": significant(id_mid * 1e6),
                                "id_fit_ua": significant(fit.current(vmid) * 1e6)},
        "residual_pct":        significant(100.0 * residual, 3),
        "saturation_margin_v": significant(margin, 3),
    }, fit


def gm_id_entry(polarity, length, width, vds, vdd, values):
    t = tag(polarity, length)
    rows = []
    for millivolts in table_rows_mv(vdd):
        below = values[f"{t}_id_{millivolts - GM_STEP_MV:04d}"]
        at = values[f"{t}_id_{millivolts:04d}"]
        above = values[f"{t}_id_{millivolts + GM_STEP_MV:04d}"]
        ratio = equations.gm_over_id(below, at, above, GM_STEP_MV / 1000.0)
        rows.append([millivolts / 1000.0, significant(at * 1e6), significant(at * 1e6 / width),
                     significant(ratio)])
    return {
        "w_um":    width,
        "l_um":    length,
        "vds_v":   significant(vds),
        "columns": ["vgs_v", "id_ua", "id_per_w_ua_per_um", "gm_over_id_per_v"],
        "rows":    rows,
    }


def junction_entry(polarity, vdd, values):
    entries = []
    for bias_index, reverse in enumerate(junction_biases(vdd)):
        base, more_area, more_perimeter = (
            values[f"cap_{junction_node(polarity, bias_index, variant)}"] * 1e15
            for variant in ("base", "area", "perimeter"))
        per_area, per_perimeter = equations.junction_coefficients(
            base, more_area, more_perimeter, JUNCTION_AREA_STEP, JUNCTION_PERIMETER_STEP)
        if per_area <= 0.0 or per_perimeter <= 0.0:
            raise ValueError(f"junction coefficients not positive at {reverse:g} V reverse bias")
        fixed = base - per_area * JUNCTION_AREA - per_perimeter * JUNCTION_PERIMETER
        entries.append({
            "reverse_v":           significant(reverse),
            "area_ff_per_um2":     significant(per_area),
            "perimeter_ff_per_um": significant(per_perimeter),
            "base_drain_ff":       significant(base),
            "fixed_part_ff":       significant(fixed),
        })
    return entries


def mim_entry(values):
    capacitance = [values[f"cap_c{index}"] * 1e15 for index in range(len(MIM_SIZES))]
    per_area, per_perimeter = equations.plate_coefficients(
        MIM_SIZES[0], capacitance[0], MIM_SIZES[1], capacitance[1])
    return {
        "sizes":               [{"w_um": w, "l_um": l, "c_ff": significant(c)}
                                for (w, l), c in zip(MIM_SIZES, capacitance)],
        "density_ff_per_um2":  significant(per_area),
        "perimeter_ff_per_um": significant(per_perimeter),
    }


def characterize_corner(corner, kit, build):
    """Simulate one corner and return its record and the items that failed."""
    deck, names = build_deck(corner, kit)
    values = run_and_parse(deck, build / corner.name, kit, names)
    vds = corner.vdd / 2.0
    failures = []

    def attempt(item, function, *arguments):
        try:
            return function(*arguments)
        except (ValueError, KeyError, ZeroDivisionError) as error:
            failures.append({"item": f"{corner.name}: {item}", "reason": f"failed: {error}"})
            return None

    record = {
        "process":     corner.process,
        "vdd_v":       corner.vdd,
        "temp_c":      corner.temp,
        "mos_section": corner.mos_section,
        "cap_section": corner.cap_section,
    }

    for polarity, device in (("nmos", kit.nmos), ("pmos", kit.pmos)):
        fits, square_law, gm_id = {}, {}, {}
        for length, width in GEOMETRIES:
            key = f"{length:g}"
            result = attempt(f"{device} square law at L = {key} um",
                             square_law_entry, polarity, length, width, vds, values)
            if result:
                square_law[key], fits[length] = result
            table = attempt(f"{device} gm/ID at L = {key} um",
                            gm_id_entry, polarity, length, width, vds, corner.vdd, values)
            if table:
                gm_id[key] = table

        drives = []
        for index, drive in enumerate(GATE_DRIVES):
            if drive.polarity != polarity:
                continue
            vgs = values[f"gd{index}_vgs"]
            entry = {
                "use":      drive.use,
                "w_um":     drive.width,
                "l_um":     drive.length,
                "id_ua":    significant(drive.current * 1e6),
                "vgs_v":    significant(vgs),
                "vov_v":    None,
            }
            if drive.length in fits:
                entry["vov_v"] = significant(vgs - fits[drive.length].vt)
            else:
                failures.append({"item": f"{corner.name}: {device} gate drive {drive.use}",
                                 "reason": "failed: no square-law Vt at this length"})
            drives.append(entry)

        record[device] = {
            "square_law": square_law,
            "gate_drive": drives,
            "gm_id":      gm_id,
            "junction":   attempt(f"{device} junction capacitance", junction_entry,
                                  polarity, corner.vdd, values),
        }

    record[kit.mim] = attempt(f"{kit.mim} density", mim_entry, values)
    return record, failures


# --------------------------------------------------------------------------
# output
# --------------------------------------------------------------------------

NOT_MEASURED = (
    ("noise coefficients (flicker and thermal)",
     "not extracted; sense noise is estimated from .noise on the latch itself"),
    ("gate leakage",
     "not simulated; the record covers drain current and capacitance only"),
    ("mismatch coefficients",
     "the corner sections carry no mismatch; seeded runs take it from the kit's mismatch sections"),
    ("fT and gate capacitance",
     "left out, so the gm/ID tables are fT-free"),
    ("output conductance and body effect",
     "every fit is at Vsb = 0 and one |Vds|; neither was swept"),
    ("gate-edge junction capacitance",
     "not separated from gate overlap; both stay in junction fixed_part_ff"),
    ("cap_cmim voltage coefficient",
     "not swept; the kit's cap_cmim model is linear in voltage"),
    ("rppd sheet resistance",
     "outside this record, which covers the MOS devices and cap_cmim"),
)

METHOD = {
    "square_law": (
        "Two points in saturation at drain current densities (Id L / W) of "
        f"{FIT_DENSITY_UA['nmos'][0]:g} and {FIT_DENSITY_UA['nmos'][1]:g} uA (NMOS) and "
        f"{FIT_DENSITY_UA['pmos'][0]:g} and {FIT_DENSITY_UA['pmos'][1]:g} uA (PMOS) per square, "
        "|Vds| = vdd / 2, Vsb = 0. sqrt(Id) = sqrt(k' W / (2 L)) (|Vgs| - |Vt|). The residual "
        "(Id_measured - Id_fit) / Id_measured is taken at the mean of the two Vgs. PMOS "
        "voltages and currents are magnitudes."),
    "gate_drive": "Diode-connected device fed by an ideal current source, Vsb = 0. vov_v uses "
                  "the square-law Vt at the same L.",
    "gm_id": "DC sweep in 2 mV steps at |Vds| = vdd / 2, gm from a central difference over "
             "+-4 mV.",
    "junction": "AC at 1 MHz on the drain of an off device (W = 1 um, L = 0.13 um, "
                "ad = 0.34 um^2, pd = 2.68 um), with ad raised by 10 um^2 and pd by 20 um in "
                "two copies. The perimeter figure is per um of pd. fixed_part_ff is the drain "
                "capacitance that ad and pd do not carry.",
    "cap_cmim": "AC at 1 MHz on 10 x 10 and 30 x 30 um plates, C = Ca w l + Cp 2 (w + l).",
}


def format_json(value, indent=0):
    """JSON with containers indented and lists of scalars kept on one line."""
    pad, inner = " " * indent, " " * (indent + 2)
    if isinstance(value, dict):
        if not value:
            return "{}"
        items = [f"{inner}{format_json(str(key))}: {format_json(item, indent + 2)}"
                 for key, item in value.items()]
        return "{\n" + ",\n".join(items) + "\n" + pad + "}"
    if isinstance(value, list):
        if all(not isinstance(item, (dict, list)) for item in value):
            return "[" + ", ".join(format_json(item) for item in value) + "]"
        items = [inner + format_json(item, indent + 2) for item in value]
        return "[\n" + ",\n".join(items) + "\n" + pad + "]"
    if isinstance(value, float) and not math.isfinite(value):
        raise ValueError("record holds a non-finite number")
    return json.dumps(value)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Characterize the kit's MOS and cap_cmim per corner.")
    parser.add_argument("--config", required=True, help="limits file with [[corner]] tables")
    parser.add_argument("--out", required=True, help="record to write (JSON)")
    parser.add_argument("--build", default=str(PROJECT / "build" / "characterizer"),
                        help="scratch folder for the runs")
    arguments = parser.parse_args(argv)

    started = time.monotonic()
    kit_name, corners = read_config(arguments.config)
    kit = kit_models(kit_name)
    build = Path(arguments.build)

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {corner.name: pool.submit(characterize_corner, corner, kit, build)
                   for corner in corners}

    records, failures = {}, []
    for corner in corners:
        try:
            records[corner.name], corner_failures = futures[corner.name].result()
            failures += corner_failures
        except Exception as error:
            failures.append({"item": f"{corner.name}: every figure", "reason": f"failed: {error}"})

    command = "python3 characterizer/characterize.py " + " ".join(
        sys.argv[1:] if argv is None else argv)
    record = {
        "generated": {
            "by":   command,
            "note": "Generated file. Change characterize.py and rerun it instead of editing.",
        },
        "kit":       kit_name,
        "simulator": simulator_version(),
        "units":     "um, V, uA, fF; k' in uA/V^2 (mu Cox); gm/ID in 1/V",
        "method":    METHOD,
        "corners":   records,
        "not_measured": [{"item": item, "reason": reason} for item, reason in NOT_MEASURED] + failures,
    }
    Path(arguments.out).write_text(format_json(record) + "\n")

    elapsed = time.monotonic() - started
    print(f"{len(records)} of {len(corners)} corners characterized in {elapsed:.1f} s, "
          f"{len(failures)} failure(s), record in {arguments.out}")
    for failure in failures:
        print(f"  {failure['item']}: {failure['reason']}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
