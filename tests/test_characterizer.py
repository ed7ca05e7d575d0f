# ==========================================================================
# test_characterizer.py   characterizer equations, parser and kit checks
# ==========================================================================

import json
import math
import sys
import warnings
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "characterizer"))

import characterize                                          # noqa: E402
import equations                                             # noqa: E402
from ngspice_runner import (DONE_MARKER, ParseError, SimulationError,  # noqa: E402
                            UnknownKitError, check_log, kit_models, parse_values)

# The ngspice mark is not registered in a pytest configuration, so its
# warning is silenced here. Run `pytest -m "not ngspice"` to skip those tests.
warnings.filterwarnings("ignore", category=pytest.PytestUnknownMarkWarning)
needs_ngspice = pytest.mark.ngspice


# --------------------------------------------------------------------------
# synthetic devices
# --------------------------------------------------------------------------

KPRIME = 200e-6
VT     = 0.40
WIDTH  = 2.0
LENGTH = 0.5


def square_law_current(vgs, kprime=KPRIME, vt=VT, width=WIDTH, length=LENGTH):
    return 0.5 * kprime * (width / length) * (vgs - vt) ** 2


# --------------------------------------------------------------------------
# square-law fit
# --------------------------------------------------------------------------

def test_fit_returns_known_kprime_and_vt():
    points = [(v, square_law_current(v)) for v in (0.6, 0.9)]
    fit = equations.fit_square_law(*points, WIDTH, LENGTH)
    assert fit.kprime == pytest.approx(KPRIME, rel=1e-9)
    assert fit.vt == pytest.approx(VT, abs=1e-9)


def test_fit_tracks_a_second_device():
    kprime, vt = 75e-6, 0.33
    points = [(v, square_law_current(v, kprime, vt, 4.0, 1.0)) for v in (0.5, 0.75)]
    fit = equations.fit_square_law(*points, 4.0, 1.0)
    assert fit.kprime == pytest.approx(kprime, rel=1e-9)
    assert fit.vt == pytest.approx(vt, abs=1e-9)


def test_fit_is_independent_of_point_order():
    low, high = (0.55, square_law_current(0.55)), (0.95, square_law_current(0.95) * 1.03)
    forward = equations.fit_square_law(low, high, WIDTH, LENGTH)
    backward = equations.fit_square_law(high, low, WIDTH, LENGTH)
    assert forward == backward


def test_fit_rejects_unusable_points():
    with pytest.raises(ValueError):
        equations.fit_square_law((0.6, 1e-5), (0.6, 2e-5), WIDTH, LENGTH)
    with pytest.raises(ValueError):
        equations.fit_square_law((0.6, 2e-5), (0.8, 1e-5), WIDTH, LENGTH)
    with pytest.raises(ValueError):
        equations.fit_square_law((0.6, 0.0), (0.8, 1e-5), WIDTH, LENGTH)
    with pytest.raises(ValueError):
        equations.fit_square_law((0.6, math.nan), (0.8, 1e-5), WIDTH, LENGTH)


def test_residual_of_exact_square_law_is_zero():
    fit = equations.fit_square_law((0.6, square_law_current(0.6)), (1.0, square_law_current(1.0)),
                                   WIDTH, LENGTH)
    assert equations.fit_residual(fit, 0.8, square_law_current(0.8)) == pytest.approx(0.0, abs=1e-12)


def test_residual_of_known_extra_term():
    # The extra term a (V - 0.6) (1.0 - V) vanishes at both fit points. At
    # 0.8 V the square law gives 64 uA and the term adds 4 uA, so 4 / 68.
    def device(vgs):
        return square_law_current(vgs) + 1e-4 * (vgs - 0.6) * (1.0 - vgs)

    fit = equations.fit_square_law((0.6, device(0.6)), (1.0, device(1.0)), WIDTH, LENGTH)
    assert fit.kprime == pytest.approx(KPRIME, rel=1e-9)
    assert equations.fit_residual(fit, 0.8, device(0.8)) == pytest.approx(1.0 / 17.0, rel=1e-9)


def test_square_law_entry_units():
    # printed values for one NMOS at L = 0.5 um, W = 2 um, in ngspice's units
    length, width = 0.5, 2.0
    low, high = characterize.fit_currents("nmos", width, length)
    vgs = {current: VT + math.sqrt(2.0 * current * length / (KPRIME * width)) for current in (low, high)}
    vmid = (vgs[low] + vgs[high]) / 2.0
    values = {"n050_vg1": vgs[low], "n050_vg2": vgs[high], "n050_vmid": vmid,
              "n050_idmid": square_law_current(vmid, width=width, length=length) * 0.98}
    entry, fit = characterize.square_law_entry("nmos", length, width, 0.6, values)
    assert entry["kprime_ua_per_v2"] == pytest.approx(200.0, rel=1e-4)
    assert entry["vt_v"] == pytest.approx(VT, abs=1e-4)
    assert entry["residual_pct"] == pytest.approx(-2.04, abs=0.01)


def test_square_law_entry_rejects_triode():
    length, width = 1.0, 4.0
    values = {"p100_vg1": 0.5, "p100_vg2": 1.2, "p100_vmid": 0.85, "p100_idmid": 1e-5}
    with pytest.raises(ValueError, match="saturation"):
        characterize.square_law_entry("pmos", length, width, 0.3, values)


# --------------------------------------------------------------------------
# gm/ID and capacitance
# --------------------------------------------------------------------------

def test_gm_over_id_of_exponential_device():
    slope = 1.3 * 0.025852                   # n Ut at 27 C
    def current(vgs):
        return 1e-9 * math.exp(vgs / slope)
    ratio = equations.gm_over_id(current(0.296), current(0.3), current(0.304), 0.004)

    # The central difference reads an exponential high by sinh(x) / x, 0.24 % here.
    assert ratio == pytest.approx(math.sinh(0.004 / slope) / 0.004, rel=1e-9)
    assert ratio == pytest.approx(1.0 / slope, rel=3e-3)


def test_gm_over_id_of_square_law():
    ratio = equations.gm_over_id(square_law_current(0.696), square_law_current(0.7),
                                 square_law_current(0.704), 0.004)
    assert ratio == pytest.approx(2.0 / (0.7 - VT), rel=1e-9)


def test_junction_coefficients():
    def drain(area, perimeter):
        return 0.6 + 1.0 * area + 0.03 * perimeter
    per_area, per_perimeter = equations.junction_coefficients(
        drain(0.34, 2.68), drain(10.34, 2.68), drain(0.34, 22.68), 10.0, 20.0)
    assert per_area == pytest.approx(1.0, rel=1e-9)
    assert per_perimeter == pytest.approx(0.03, rel=1e-9)


def test_plate_coefficients_in_both_orders():
    def plate(w, l):
        return 1.5 * w * l + 0.04 * 2.0 * (w + l)
    forward = equations.plate_coefficients((10.0, 10.0), plate(10.0, 10.0), (30.0, 30.0), plate(30.0, 30.0))
    backward = equations.plate_coefficients((30.0, 30.0), plate(30.0, 30.0), (10.0, 10.0), plate(10.0, 10.0))
    assert forward == pytest.approx((1.5, 0.04), rel=1e-9)
    assert backward == pytest.approx(forward, rel=1e-12)


def test_plate_coefficients_need_two_shapes():
    with pytest.raises(ValueError):
        equations.plate_coefficients((10.0, 10.0), 150.0, (10.0, 10.0), 150.0)


# --------------------------------------------------------------------------
# ngspice output
# --------------------------------------------------------------------------

GOOD_LOG = f"""Circuit: * characterizer
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
No. of Data Rows : 601
n013_vg1            =  6.228601e-01
n013_vmid = 7.181324e-01
{DONE_MARKER}
Note: Simulation executed from .control section
"""


def test_parser_reads_meas_and_print_lines():
    check_log(GOOD_LOG, 0)
    values = parse_values(GOOD_LOG, ["n013_vg1", "n013_vmid"])
    assert values == {"n013_vg1": pytest.approx(0.6228601), "n013_vmid": pytest.approx(0.7181324)}


def test_truncated_log_raises():
    truncated = GOOD_LOG.split(DONE_MARKER)[0]
    with pytest.raises(SimulationError):
        check_log(truncated, 0)


def test_garbage_value_raises():
    garbled = GOOD_LOG.replace("6.228601e-01", "garbage")
    with pytest.raises(ParseError, match="garbage"):
        parse_values(garbled, ["n013_vg1"])


def test_non_finite_value_raises():
    with pytest.raises(ParseError):
        parse_values(GOOD_LOG.replace("7.181324e-01", "nan"), ["n013_vmid"])


def test_missing_name_raises():
    with pytest.raises(ParseError, match="n013_vg2"):
        parse_values(GOOD_LOG, ["n013_vg1", "n013_vg2"])


def test_repeated_name_raises():
    with pytest.raises(ParseError):
        parse_values(GOOD_LOG + "n013_vg1 = 0.7\n", ["n013_vg1"])


def test_reported_error_raises():
    failed_measure = GOOD_LOG.replace(
        "No. of Data Rows : 601",
        "Error: measure  n013_vg2  when(WHEN) : out of interval\n meas dc n013_vg2 when idn013=1 failed!")
    with pytest.raises(SimulationError, match="measure"):
        check_log(failed_measure, 0)
    with pytest.raises(SimulationError):
        check_log(GOOD_LOG + "Warning: singular matrix:  check node gd0\n", 0)


def test_failed_exit_raises():
    with pytest.raises(SimulationError, match="status 1"):
        check_log(GOOD_LOG, 1)


# --------------------------------------------------------------------------
# kit and configuration
# --------------------------------------------------------------------------

def test_unknown_kit_raises():
    with pytest.raises(UnknownKitError, match="nokit"):
        kit_models("nokit")


def test_configuration_with_unknown_kit_raises(tmp_path):
    config = tmp_path / "limits.toml"
    config.write_text('kit = "nokit"\n\n[[corner]]\nname = "typical"\nprocess = "tt"\n'
                      'vdd = 1.2\ntemp = 27\n')
    with pytest.raises(UnknownKitError):
        characterize.main(["--config", str(config), "--out", str(tmp_path / "record.json"),
                           "--build", str(tmp_path / "build")])
    assert not (tmp_path / "record.json").exists()


def test_configuration_reads_corner_sections():
    kit, corners = characterize.read_config(ROOT / "signoff" / "arisematch.limits.toml")
    assert kit == "ihp-sg13g2"
    sections = {corner.name: (corner.mos_section, corner.cap_section) for corner in corners}
    assert sections["typical"] == ("mos_tt", "cap_typ")
    assert sections["slow_cold"] == ("mos_ss", "cap_wcs")
    assert sections["fast_hot"] == ("mos_ff", "cap_bcs")


def test_deck_gives_every_device_its_junctions_and_prints_unique_names():
    corner = characterize.Corner("typical", "tt", 1.2, 27.0, "typ")
    kit = kit_models("ihp-sg13g2")
    deck, names = characterize.build_deck(corner, kit)
    devices = [line for line in deck.splitlines() if line.startswith("X") and "sg13_lv_" in line]
    assert devices
    for line in devices:
        for key in ("as=", "ad=", "ps=", "pd="):
            assert key in line, line
    assert len(names) == len(set(names))
    for name in names:
        assert f" {name} " in deck or f" {name}\n" in deck


def test_record_format_round_trips():
    record = {"a": [1.0, 2.5], "b": {"rows": [[0.2, 1e-3], [0.3, 2e-3]]}, "c": "text"}
    assert json.loads(characterize.format_json(record)) == record


# --------------------------------------------------------------------------
# ngspice runs
# --------------------------------------------------------------------------

@needs_ngspice
def test_typical_corner_on_the_kit(tmp_path):
    corner = characterize.Corner("typical", "tt", 1.2, 27.0, "typ")
    record, failures = characterize.characterize_corner(corner, kit_models("ihp-sg13g2"), tmp_path)
    assert failures == []
    nmos = record["sg13_lv_nmos"]["square_law"]["1"]
    pmos = record["sg13_lv_pmos"]["square_law"]["1"]
    assert 100.0 < nmos["kprime_ua_per_v2"] < 600.0
    assert 30.0 < pmos["kprime_ua_per_v2"] < 200.0
    assert nmos["kprime_ua_per_v2"] > 2.0 * pmos["kprime_ua_per_v2"]
    assert 0.1 < nmos["vt_v"] < 0.6 and 0.1 < pmos["vt_v"] < 0.6
    assert abs(nmos["residual_pct"]) < 10.0
    assert record["cap_cmim"]["density_ff_per_um2"] == pytest.approx(1.5, rel=0.01)


@needs_ngspice
def test_deck_with_unknown_device_raises(tmp_path):
    from ngspice_runner import run_deck
    deck = ("* broken\nV1 a 0 1\nX1 a 0 no_such_device\n.control\nop\nprint v(a)\n"
            f"echo {DONE_MARKER}\n.endc\n.end\n")
    with pytest.raises(SimulationError):
        run_deck(deck, tmp_path, kit_models("ihp-sg13g2"))
