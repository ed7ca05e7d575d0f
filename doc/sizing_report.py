#!/usr/bin/env python3
# ==========================================================================
# sizing_report.py   record-based size predictions against simulation
# ==========================================================================
"""Sets each size prediction made from characterizer/record.json beside ngspice at typical.

    python3 doc/sizing_report.py --out doc/sizing_report.rst [--build build/sizing]
"""

import argparse
import json
import math
import pathlib
import re
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "characterizer"))

import ngspice_runner  # noqa: E402
from ngspice_runner import (DONE_MARKER, ParseError, SimulationError, kit_models,  # noqa: E402
                            parse_values, simulator_version)

RECORD = ROOT / "characterizer" / "record.json"
CELLS = ROOT / "cells"
CORNER = "typical"
RES_LIBRARY = "libs.tech/ngspice/models/cornerRES.lib"
STDCELL = "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

VREF = 0.30               # V
IBIAS = 10e-6             # A
ML_HOLD = 0.30            # V, match line held mid-race for the current
SLOPE_LOW, SLOPE_HIGH = 0.10, 0.30   # V, match-line slope window
DECISION_INPUTS_MV = (5.0, 50.0)     # both signs of each are run
RESISTOR_TEST = 1e-6      # A through a copy of the restore resistor


class ReportError(Exception):
    pass


# ==========================================================================
# runs
# ==========================================================================
# The rppd resistors' internal nodes make the first operating-point matrix
# singular, which ngspice reports and then solves by gmin stepping, so that
# warning alone does not void a run. A failed step or analysis still does.
FAILURE = re.compile(r"\berror\b|\bfatal\b|failed|aborted|too small|no such vector"
                     r"|unknown subckt|could not find|can't find|cannot", re.IGNORECASE)


def run_deck(deck, folder, kit, names, timeout=1800):
    log = ngspice_runner.run_deck(deck, folder, kit, timeout, pattern=FAILURE)
    return parse_values(log, names)


# ==========================================================================
# record
# ==========================================================================
class Record:
    def __init__(self, path):
        if not path.is_file():
            raise ReportError(f"{path}: no characterizer record")
        data = json.loads(path.read_text())
        try:
            self.corner = data["corners"][CORNER]
        except KeyError:
            raise ReportError(f"{path}: no {CORNER} corner") from None
        self.generated = data.get("generated", {}).get("by", "unknown command")
        self.vdd = self.corner["vdd_v"]

    def square_law(self, device, length):
        """k' (A/V^2) and |Vt| at a length, linear in 1/L between recorded lengths.

        Returns the two values and a note when the length lies outside the record."""
        fits = self.corner[device]["square_law"]
        points = sorted((float(key), fit["kprime_ua_per_v2"] * 1e-6, fit["vt_v"]) for key, fit in fits.items())
        lengths = [point[0] for point in points]
        if length <= lengths[0]:
            note = "" if length == lengths[0] else f"L {length:g} um below the record, {lengths[0]:g} um fit used"
            return points[0][1], points[0][2], note
        if length >= lengths[-1]:
            note = "" if length == lengths[-1] else f"L {length:g} um beyond the record, {lengths[-1]:g} um fit used"
            return points[-1][1], points[-1][2], note
        for (short, k_short, vt_short), (long, k_long, vt_long) in zip(points, points[1:]):
            if short <= length <= long:
                if length in (short, long):
                    match = points[lengths.index(length)]
                    return match[1], match[2], ""
                share = (1 / length - 1 / long) / (1 / short - 1 / long)
                note = f"L {length:g} um between the {short:g} and {long:g} um fits (in 1/L)"
                return k_long + share * (k_short - k_long), vt_long + share * (vt_short - vt_long), note
        raise ReportError(f"no square-law fit brackets L = {length} um")

    def gate_drive(self, device, use):
        for drive in self.corner[device]["gate_drive"]:
            if drive["use"] == use:
                return drive
        raise ReportError(f"record has no gate drive '{use}' for {device}")

    def junction(self, device, reverse):
        """Area (F/um^2), perimeter (F/um) and fixed part per um of width (F/um) at a reverse bias."""
        entries = sorted(self.corner[device]["junction"], key=lambda entry: entry["reverse_v"])
        reverse = min(max(reverse, entries[0]["reverse_v"]), entries[-1]["reverse_v"])
        for low, high in zip(entries, entries[1:]):
            if low["reverse_v"] <= reverse <= high["reverse_v"]:
                share = (reverse - low["reverse_v"]) / (high["reverse_v"] - low["reverse_v"])
                blend = {key: low[key] + share * (high[key] - low[key])
                         for key in ("area_ff_per_um2", "perimeter_ff_per_um", "fixed_part_ff")}
                # the junction test device is 1 um wide, so its fixed part is per um of width
                return (blend["area_ff_per_um2"] * 1e-15, blend["perimeter_ff_per_um"] * 1e-15,
                        blend["fixed_part_ff"] * 1e-15)
        raise ReportError(f"no junction entries for {device}")


def square_law_current(kprime, vt, width, length, vgs):
    overdrive = vgs - vt
    return 0.5 * kprime * (width / length) * overdrive ** 2 if overdrive > 0 else 0.0


def overdrive_for(kprime, vt, width, length, current):
    return math.sqrt(2 * current / (kprime * width / length))


# ==========================================================================
# cells
# ==========================================================================
DEVICE_LINE = re.compile(r"^(X\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_lv_[np]mos)\s+(.*?)\s*(\$.*)?$")


def cell_device(cell, name):
    """Terminals, model and sizes (um, um^2) of one device line of cells/<cell>.spice."""
    path = CELLS / f"{cell}.spice"
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    for line in path.read_text().splitlines():
        match = DEVICE_LINE.match(line)
        if match and match.group(1) == name:
            sizes = dict(item.split("=") for item in match.group(7).split())
            values = {key: float(re.sub(r"[up]$", "", value)) for key, value in sizes.items()}
            return {"drain": match.group(2), "gate": match.group(3), "source": match.group(4),
                    "model": match.group(6), "parameters": match.group(7), **values}
    raise ReportError(f"{path}: no device {name}")


def cell_capacitor(cell, name):
    """Model and sizes of one cap_cmim line of cells/<cell>.spice."""
    for line in (CELLS / f"{cell}.spice").read_text().splitlines():
        fields = line.split("$")[0].split()
        if fields and fields[0] == name and "cap_cmim" in fields:
            return " ".join(fields[fields.index("cap_cmim"):])
    raise ReportError(f"cells/{cell}.spice: no cap_cmim {name}")


def drain_capacitance(record, device, reverse):
    area, perimeter, fixed = record.junction(device["model"], reverse)
    return device["ad"] * area + device["pd"] * perimeter + device["w"] * fixed


# ==========================================================================
# predictions
# ==========================================================================
def predict(record):
    vdd = record.vdd
    rows = {}

    # race source: mirror from the bias diode
    diode = record.gate_drive("sg13_lv_pmos", "bias diode and one race-source mirror unit")
    mirror = cell_device("ml_source", "XP0")
    k_mirror, vt_mirror, _ = record.square_law("sg13_lv_pmos", mirror["l"])
    unit_current = square_law_current(k_mirror, vt_mirror, mirror["w"], mirror["l"], diode["vgs_v"])
    race_current = 2 * unit_current
    mirror_overdrive = diode["vgs_v"] - vt_mirror
    rows["race_current"] = (race_current * 1e6, "two 4/1 um units at the diode's recorded Vsg (10 uA), square law")
    rows["mirror_overdrive"] = (mirror_overdrive * 1e3, "recorded Vsg of the 4/1 um diode at 10 uA less the square-law |Vt|")
    rows["mirror_vdsat"] = (mirror_overdrive * 1e3, "square law: Vdsat equals the overdrive")

    switch = cell_device("ml_source", "XP2")
    k_switch, vt_switch, _ = record.square_law("sg13_lv_pmos", switch["l"])
    src = vt_switch + overdrive_for(k_switch, vt_switch, switch["w"], switch["l"], race_current)
    rows["src_level"] = (src * 1e3, "one Vsg of the 2/0.13 um switch at the predicted race current, gate at vss")
    rows["mirror_headroom"] = ((vdd - src - mirror_overdrive) * 1e3, "vdd less the src level less the mirror's Vdsat")

    # match line of the word: junctions and wire only
    reverse = 0.5 * (SLOPE_LOW + SLOPE_HIGH)
    loads = []
    for name in ("XNC0", "XNC2"):
        loads += [cell_device("tcam_cell", name)] * 16
    top = cell_device("tcam_cell", "XNC0")
    lower = cell_device("tcam_cell", "XNC1")
    stack_node = 16 * (top["as"] * record.junction("sg13_lv_nmos", reverse)[0]
                       + top["ps"] * record.junction("sg13_lv_nmos", reverse)[1]
                       + drain_capacitance(record, lower, reverse))
    line = sum(drain_capacitance(record, device, reverse) for device in loads)
    line += drain_capacitance(record, cell_device("ml_source", "XN3"), reverse)
    source_switch = cell_device("ml_source", "XP2")
    line += drain_capacitance(record, source_switch, src - reverse)
    line += drain_capacitance(record, cell_device("sense_latch", "XTS"), reverse)
    wire = word_wire_load()
    c_line = line + stack_node + wire
    rows["line_capacitance"] = (c_line * 1e15, "recorded junctions of the 32 stack drains, 16 conducting stack "
                                "nodes, precharge, switch and cal gate, and the 10 fF wire; no gate capacitance")
    rows["line_slope"] = (race_current / c_line * 1e-9, "predicted race current over the capacitance above")

    # sense latch: input pair at the start of evaluation
    pair = cell_device("sense_latch", "XP1")
    k_pair, vt_pair, note_pair = record.square_law("sg13_lv_pmos", pair["l"])
    vsg_pair = vdd - VREF
    pair_current = square_law_current(k_pair, vt_pair, pair["w"], pair["l"], vsg_pair)
    pair_overdrive = vsg_pair - vt_pair
    rows["pair_overdrive"] = (pair_overdrive * 1e3, f"vdd - vref less the square-law |Vt|; {note_pair}")
    rows["pair_current"] = (pair_current * 1e6, "square law at that overdrive")
    rows["pair_gm"] = (2 * pair_current / pair_overdrive * 1e3, "square law, 2 Id / Vov")

    # trim unit into the restore resistor
    unit = cell_device("sense_latch", "XPM0")
    k_unit, vt_unit, note_unit = record.square_law("sg13_lv_pmos", unit["l"])
    trim_unit = square_law_current(k_unit, vt_unit, unit["w"], unit["l"], diode["vgs_v"])
    rows["trim_unit"] = (trim_unit * 1e6, f"0.2/2 um unit at the diode's recorded Vsg, square law; {note_unit}")

    # regeneration: cross-coupled pair at mid-rail, output node junctions only
    p_cross = cell_device("sense_latch", "XP3")
    n_cross = cell_device("sense_latch", "XN1")
    n_reset = cell_device("sense_latch", "XN5")
    k_p, vt_p, _ = record.square_law("sg13_lv_pmos", p_cross["l"])
    k_n, vt_n, note_n = record.square_law("sg13_lv_nmos", n_cross["l"])
    half = vdd / 2
    gm_p = 2 * square_law_current(k_p, vt_p, p_cross["w"], p_cross["l"], half) / (half - vt_p)
    gm_n = 2 * square_law_current(k_n, vt_n, n_cross["w"], n_cross["l"], half) / (half - vt_n)
    c_out = (drain_capacitance(record, p_cross, half) + drain_capacitance(record, n_cross, half)
             + drain_capacitance(record, n_reset, half))
    rows["decision_tau"] = (c_out / (gm_p + gm_n) * 1e12,
                            f"output junctions {c_out * 1e15:.2f} fF over the cross-coupled gm "
                            f"{(gm_p + gm_n) * 1e3:.3f} mS at vdd/2; no gate capacitance; {note_n}")
    return rows


def word_wire_load():
    path = CELLS / "tcam_word.spice"
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    match = re.search(r"^XCml\s+ml\s+vss\s+cparasitic\s+c=([\d.]+)f", path.read_text(), re.MULTILINE)
    if not match:
        raise ReportError(f"{path}: no match-line wire load XCml")
    return float(match.group(1)) * 1e-15


# ==========================================================================
# decks
# ==========================================================================
def header(kit, record, title):
    res_library = kit.root / RES_LIBRARY
    stdcell = kit.root / STDCELL
    for path in (res_library, stdcell):
        if not path.is_file():
            raise ReportError(f"kit file missing: {path}")
    process = record.corner["mos_section"]
    lines = [
        f"arisematch sizing report: {title}",
        f".lib {kit.mos_library} {process}",
        f".lib {kit.cap_library} {record.corner['cap_section']}",
        f".lib {res_library} res_typ",
        f".include {stdcell}",
        f".temp {record.corner['temp_c']:g}",
        ".param vdd=" + f"{record.vdd:g}",
    ]
    for cell in ("tcam_cell", "ml_source", "sense_latch", "bias_mirror", "tcam_word"):
        lines.append(f".include {CELLS / (cell + '.spice')}")
    lines += [
        "",
        f"Vdd   vpwr  0 {record.vdd:g}",
        f"Ibias ibias 0 {IBIAS:g}",
        "Xbias ibias vbp vbpt vpwr 0 bias_mirror",
        f"Vrefs vref_s 0 {VREF:g}",
        "Rrefs vref_s vref 500",
    ]
    return lines


def operating_point_deck(kit, record):
    pair = cell_device("sense_latch", "XP1")
    lines = header(kit, record, "operating points of the race source and the latch pair")
    lines += [
        "",
        "* race source steered onto a line held mid-race",
        f"Vml   mlh  0 {ML_HOLD:g}",
        "Xsrc  mlh vbp vpwr 0 0 vpwr 0 ml_source",
        "",
        "* latch input pair device at the start of evaluation: source at vdd, gate at vref, drain at ground",
        f"Xpair 0 vref_s vpwr vpwr {pair['model']} {pair['parameters']}",
        "",
        "* copy of the restore resistor",
        f"Ires  0 rtest {RESISTOR_TEST:g}",
        "Xres  rtest 0 0 rppd w=0.5u l=11.5u b=0",
        "",
        ".control",
        "set num_threads=1",
        "op",
        "let race_current_ua = 1e6 * abs(i(vml))",
        "let src_level_mv = 1e3 * v(xsrc.src)",
        "let mirror_vsg_mv = 1e3 * (v(vpwr) - v(vbp))",
        "let mirror_vth_mv = 1e3 * abs(@n.xsrc.xp0.nsg13_lv_pmos[vth])",
        "let mirror_vdsat_mv = 1e3 * abs(@n.xsrc.xp0.nsg13_lv_pmos[vdss])",
        "let mirror_overdrive_mv = mirror_vsg_mv - mirror_vth_mv",
        "let mirror_headroom_mv = 1e3 * (v(vpwr) - v(xsrc.src)) - mirror_vdsat_mv",
        "let pair_current_ua = 1e6 * abs(@n.xpair.nsg13_lv_pmos[ids])",
        "let pair_gm_ms = 1e3 * abs(@n.xpair.nsg13_lv_pmos[gm])",
        "let pair_overdrive_mv = 1e3 * (v(vpwr) - v(vref_s) - abs(@n.xpair.nsg13_lv_pmos[vth]))",
        f"let restore_kohm = v(rtest) / {RESISTOR_TEST:g} / 1e3",
    ]
    names = ["race_current_ua", "src_level_mv", "mirror_overdrive_mv", "mirror_vdsat_mv",
             "mirror_headroom_mv", "pair_current_ua", "pair_gm_ms", "pair_overdrive_mv", "restore_kohm"]
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [f"echo {DONE_MARKER}", ".endc", ".end", ""]
    return "\n".join(lines), names


def latch_ports(name, ml, sae, code):
    bits = " ".join("vpwr" if code >> bit & 1 else "0" for bit in range(5))
    return (f"{name} {ml} vref {sae} 0 0 0 vpwr {bits} 0 vbpt "
            f"{name.lower()}_cmp {name.lower()}_flag vpwr 0 sense_latch")


def transient_deck(kit, record):
    lines = header(kit, record, "match-line slope, trim step and decision time")
    sl = " ".join(["vpwr"] * 16)
    slb = " ".join(["0"] * 16)
    blx = " ".join(["vpwr"] * 16)
    blxb = " ".join(["0"] * 16)
    bly = " ".join(["0"] * 16)
    blyb = " ".join(["vpwr"] * 16)
    lines += [
        "",
        "* one word, every cell storing 1 against key 1, written continuously with wl high",
        "Vrace race 0 PWL(0 0 1n 0 1.05n {vdd})",
        "Vraceb raceb 0 PWL(0 {vdd} 1n {vdd} 1.05n 0)",
        "Vpre  pre  0 PWL(0 {vdd} 1n {vdd} 1.05n 0)",
        f"Xword wmatch wcmp {sl} {slb} {blx} {blxb} {bly} {blyb} vpwr vref 0 0 0 0 0 "
        "0 0 0 0 vpwr 0 vbp vbpt race raceb pre vpwr 0 tcam_word",
        "",
        "* static latches at codes 15 and 16, sae low, for the trim step",
        latch_ports("X15", "vref", "0", 15),
        latch_ports("X16", "vref", "0", 16),
        "",
        "* latches at code 16 deciding small inputs of both signs",
        "Vsae  sae_s 0 PWL(0 0 3n 0 3.05n {vdd})",
        "Rsae  sae_s sae 100",
    ]
    # A stiff input would see none of the kick that the tail's rise gives the floating reference,
    # so each input floats on copies of the reference's capacitors in a search and is set
    # through 1 Mohm.
    reference_cap = cell_capacitor("sense_latch", "XCR")
    search_cap = cell_capacitor("sense_latch", "XCS")
    decisions = []
    for magnitude in DECISION_INPUTS_MV:
        for sign, tag in ((1, "p"), (-1, "n")):
            name = f"XD{tag}{int(magnitude)}"
            node = f"ml_{tag}{int(magnitude)}"
            lines += [f"V{node} {node}_s vref_s {sign * magnitude * 1e-3:g}",
                      f"R{node} {node}_s {node} 1meg",
                      f"XC{node} {node} 0 {reference_cap}",
                      f"XS{node} {node} 0 {search_cap}",
                      latch_ports(name, node, "sae", 16)]
            decisions.append((name.lower(), magnitude, tag))
    lines += [
        "",
        ".option method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "tran 2p 5n 0 5p",
        f"meas tran t_low  when v(xword.ml)={SLOPE_LOW:g} rise=1 td=1n",
        f"meas tran t_high when v(xword.ml)={SLOPE_HIGH:g} rise=1 td=1n",
        f"let line_slope_v_per_ns = {SLOPE_HIGH - SLOPE_LOW:g} / ((t_high - t_low) * 1e9)",
        "meas tran rs15 find v(x15.rs) at=2.9n",
        "meas tran rs16 find v(x16.rs) at=2.9n",
        "let trim_step_mv = 1e3 * (rs15 - rs16)",
        f"meas tran t_sae when v(sae)={record.vdd / 2:g} rise=1 td=2.5n",
    ]
    names = ["line_slope_v_per_ns", "trim_step_mv"]
    for name, magnitude, tag in decisions:
        lines += [f"let split_{name} = abs(v({name}.outm) - v({name}.outr))",
                  f"meas tran t_{name} when split_{name}={record.vdd / 2:g} rise=1 td=3n"]
    for magnitude in DECISION_INPUTS_MV:
        pair = " + ".join(f"t_xd{tag}{int(magnitude)}" for tag in ("p", "n"))
        lines.append(f"let decision_{int(magnitude)}_ps = 1e12 * (({pair}) / 2 - t_sae)")
        names.append(f"decision_{int(magnitude)}_ps")
    low, high = DECISION_INPUTS_MV
    lines.append(f"let decision_tau_ps = (decision_{int(low)}_ps - decision_{int(high)}_ps) / ln({high / low:g})")
    names.append("decision_tau_ps")
    lines += [f'echo "{name} = $&{name}"' for name in names]
    lines += [f"echo {DONE_MARKER}", ".endc", ".end", ""]
    return "\n".join(lines), names


# ==========================================================================
# report
# ==========================================================================
ROWS = [
    # key, block, quantity, device, condition, unit, simulated key
    ("race_current", "race source", "Race current into the line", "XP0, XP1", "line held at 0.30 V, ibias 10 uA", "uA", "race_current_ua"),
    ("mirror_overdrive", "race source", "Mirror overdrive, Vsg - |Vt|", "XP0", "as above", "mV", "mirror_overdrive_mv"),
    ("mirror_vdsat", "race source", "Mirror saturation voltage", "XP0", "as above", "mV", "mirror_vdsat_mv"),
    ("src_level", "race source", "src level, steered onto the line", "XP2", "as above", "mV", "src_level_mv"),
    ("mirror_headroom", "race source", "Mirror Vsd above Vdsat", "XP0", "as above", "mV", "mirror_headroom_mv"),
    ("line_capacitance", "word", "Match-line capacitance", "tcam_word", "matched word, 0.1 to 0.3 V", "fF", "line_capacitance_ff"),
    ("line_slope", "word", "Match-line slope", "tcam_word", "matched word, 0.1 to 0.3 V", "V/ns", "line_slope_v_per_ns"),
    ("pair_overdrive", "sense latch", "Input pair overdrive", "XP1", "Vsg = vdd - vref, Vsd = vdd", "mV", "pair_overdrive_mv"),
    ("pair_current", "sense latch", "Input pair device current", "XP1", "as above", "uA", "pair_current_ua"),
    ("pair_gm", "sense latch", "Input pair device gm", "XP1", "as above", "mS", "pair_gm_ms"),
    ("trim_unit", "sense latch", "Trim unit current", "XPM0", "code 15 against 16, search", "uA", "trim_unit_ua"),
    ("trim_step", "sense latch", "Trim step at the reference", "XPM0, XRR", "code 15 against 16, search", "mV", "trim_step_mv"),
    ("decision_tau", "sense latch", "Decision time constant", "XP3, XN1", "inputs of 5 and 50 mV, both signs", "ps", "decision_tau_ps"),
]

NOT_COMPARED = [
    ("Untrimmed latch offset", "the record has no mismatch coefficients, so no offset was predicted from it; "
     "the offset bench gives the simulated figure"),
    ("Sense noise", "the record has no noise coefficients; the noise is to be estimated from .noise on the latch"),
    ("Restore resistor value", "the record holds no rppd sheet resistance, so the trim step is predicted from "
     "the predicted unit current times the simulated resistor"),
]


def rst_table(header_row, rows):
    rows = [[str(cell).replace("|", "\\|") for cell in row] for row in rows]
    header_row = [str(cell).replace("|", "\\|") for cell in header_row]
    widths = [max(len(str(cell)) for cell in column) for column in zip(header_row, *rows)]
    rule = "  ".join("=" * width for width in widths)

    def line(cells):
        return "  ".join(str(cell).ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return [rule, line(header_row), rule] + [line(row) for row in rows] + [rule]


def format_value(value):
    if value is None:
        return "-"
    magnitude = abs(value)
    if magnitude >= 100:
        return f"{value:.0f}"
    if magnitude >= 10:
        return f"{value:.1f}"
    return f"{value:.3g}"


def compose(record, predictions, simulated, kit_version, build, command):
    simulated = dict(simulated)
    simulated["line_capacitance_ff"] = simulated["race_current_ua"] / simulated["line_slope_v_per_ns"]
    simulated["trim_unit_ua"] = simulated["trim_step_mv"] / simulated["restore_kohm"]
    predictions = dict(predictions)
    predictions["trim_step"] = (predictions["trim_unit"][0] * simulated["restore_kohm"],
                                "predicted unit current times the simulated restore resistor")

    table = []
    bases = []
    for index, (key, block, quantity, device, condition, unit, sim_key) in enumerate(ROWS, 1):
        predicted, basis = predictions[key]
        value = simulated.get(sim_key)
        error = "-" if value in (None, 0) else f"{100 * (predicted - value) / value:+.0f}"
        table.append([str(index), block, quantity, device, condition, format_value(predicted),
                      format_value(value), unit, error])
        bases.append([str(index), basis])

    out = [
        f".. Generated by {command}. Edit doc/sizing_report.py, not this file.",
        "",
        "Sizing report",
        "=============",
        "",
        f"This report is generated by ``make sizing`` (``{command}``) from its own ngspice runs at",
        "the typical corner, described in section 5.",
        "",
        "1. Method",
        "---------",
        "",
        "The sense latch and the race source were sized from the characterizer's record",
        f"(characterizer/record.json, written by ``{record.generated}``). This report",
        "recomputes each prediction from that record at the typical corner (tt, "
        f"{record.vdd:g} V, {record.corner['temp_c']:g} C) and sets it beside {kit_version} runs of the",
        "schematics in cells/ at the same corner, made by this script with one thread. Their decks",
        f"and logs are written to {build}. The error is the prediction less the simulation, in percent",
        "of the simulation.",
        "",
        "2. Predictions against simulation",
        "---------------------------------",
        "",
        "The predictions and the simulated values are listed below. The operating points come from",
        "one .op run, and the match-line slope, trim step and decision time from one transient run.",
        "",
    ]
    out += rst_table(["No.", "Block", "Quantity", "Device", "Condition", "Predicted", "Simulated",
                      "Unit", "Error %"], table)
    out += [
        "",
        "The record holds no gate capacitance, so the match-line capacitance and the decision time",
        "constant are predicted from junction, overlap and wire capacitance alone. Both therefore",
        "come out small, and the slope large, by the gate share (the latch input pair alone puts",
        "2 um2 of gate on the match line). The trim unit is 2 um long, beyond the record's longest",
        "fit, so its current is predicted from the 1 um fit.",
        "",
        "3. Basis of each prediction",
        "---------------------------",
        "",
        "Each prediction is made as listed below. Square-law figures use the record's two-point",
        "fit at the nearest recorded lengths, so they carry its residual and none of the",
        "velocity saturation at large overdrive.",
        "",
    ]
    out += rst_table(["No.", "Prediction"], bases)
    out += [
        "",
        "4. Predictions that cannot be compared",
        "--------------------------------------",
        "",
        "The record cannot support the predictions below, so they are listed without a figure.",
        "",
    ]
    out += rst_table(["Quantity", "Reason"], [[item, reason] for item, reason in NOT_COMPARED])
    out += [
        "",
        "5. Simulation conditions",
        "------------------------",
        "",
        "The race source and the latch are biased by bias_mirror with ibias sinking 10 uA. vref is",
        "0.30 V through 500 ohm. The match-line slope is taken on tcam_word with every cell storing 1,",
        "key 1 on every column and the race started at 1 ns. The decision time is the time from the",
        "50% point of sae until the latch outputs are vdd/2 apart, averaged over both input signs to",
        "cancel the latch's own offset, and the time constant is the difference between the 5 mV",
        "and 50 mV decisions divided by ln 10. Each latch input floats on copies of the reference's",
        "two capacitors in a search (XCR and XCS), set through 1 Mohm, so that both inputs take the",
        "same kick when the tail rises. The mirror's saturation voltage and threshold are the PSP",
        "model's own operating-point values (vdss, vth).",
        "",
    ]
    return "\n".join(out)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--out", type=pathlib.Path, default=ROOT / "doc" / "sizing_report.rst")
    parser.add_argument("--build", type=pathlib.Path, default=ROOT / "build" / "sizing")
    args = parser.parse_args(argv)

    command = "python3 doc/sizing_report.py --out doc/sizing_report.rst"
    try:
        record = Record(RECORD)
        predictions = predict(record)
        kit = kit_models("ihp-sg13g2")
        simulated = {}
        for folder, (deck, names) in (("op", operating_point_deck(kit, record)),
                                      ("tran", transient_deck(kit, record))):
            simulated.update(run_deck(deck, args.build / folder, kit, names))
        text = compose(record, predictions, simulated, simulator_version(),
                       args.build.relative_to(ROOT) if args.build.is_relative_to(ROOT) else args.build,
                       command)
    except (ReportError, SimulationError, ParseError, OSError, KeyError, ValueError) as error:
        print(f"sizing_report.py: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    print(f"sizing_report.py: wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
