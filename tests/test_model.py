# ==========================================================================
# test_model.py   model equations, worst-case picks and log checks
# ==========================================================================

import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import margin_equations as eq                                # noqa: E402
import predict                                               # noqa: E402
import simulate                                              # noqa: E402
from simulate import END_MARKER, ParseError, SimulationError  # noqa: E402


# --------------------------------------------------------------------------
# match lines
# --------------------------------------------------------------------------

def test_ramp_from_current_and_capacitance():
    # 20 uA for 0.5 ns into 50 fF is 200 mV on top of the start
    assert eq.ramp_level(0.1, 20e-6, 0.5e-9, 50e-15) == pytest.approx(0.3, rel=1e-12)


def test_ramp_halves_with_twice_the_capacitance():
    single = eq.ramp_level(0.0, 20e-6, 1e-9, 50e-15)
    double = eq.ramp_level(0.0, 20e-6, 1e-9, 100e-15)
    assert double == pytest.approx(single / 2.0, rel=1e-12)


def test_settling_reaches_one_minus_one_over_e_in_one_time_constant():
    resistance, capacitance = 5e3, 40e-15
    tau = resistance * capacitance
    level = eq.settling_level(20e-6, resistance, capacitance, tau, 0.0, 1.0)
    assert level == pytest.approx(0.1 * (1.0 - math.exp(-1.0)), rel=1e-12)


def test_settling_ends_at_current_times_resistance():
    level = eq.settling_level(20e-6, 5e3, 40e-15, 100e-9, 0.0, 1.0)
    assert level == pytest.approx(0.1, rel=1e-9)


def test_incremental_resistance_sets_the_time_constant():
    level = eq.settling_level(20e-6, 5e3, 40e-15, 0.4e-9, 0.0, 1.0, incremental=10e3)
    assert level == pytest.approx(0.1 * (1.0 - math.exp(-1.0)), rel=1e-12)


def test_slope_of_a_square_law_stack():
    # I = k (V - V^2 / (2 Vov)): dV/dI = 1 / (k (1 - V / Vov))
    k, overdrive = 1e-3, 0.5
    stack = eq.Curve([index * 0.01 for index in range(51)],
                     [k * (v - v * v / (2 * overdrive)) for v in (index * 0.01 for index in range(51))])
    assert eq.slope_resistance(stack, 0.2) == pytest.approx(1.0 / (k * (1.0 - 0.2 / overdrive)), rel=1e-3)


def test_ramp_capacitance_from_crossing_times():
    line = predict.Line([0.1, 0.2], [1.0, 2.0], [0.1, 0.2, 0.3], [100.0, 200.0, 400.0], 20.0)
    capacitance = line.capacitance()
    assert capacitance(0.15) == pytest.approx(20e-15, rel=1e-9)
    assert capacitance(0.25) == pytest.approx(40e-15, rel=1e-9)


def test_ramp_that_does_not_rise_fails():
    with pytest.raises(eq.ModelError):
        predict.Line([0.1, 0.2], [1.0, 2.0], [0.1, 0.2], [200.0, 200.0], 20.0).capacitance()


def test_step_decays_with_the_same_time_constant():
    resistance, capacitance = 5e3, 40e-15
    tau = resistance * capacitance
    level = eq.settling_level(0.0, resistance, capacitance, 0.0, 0.25, 2.0 * tau)
    assert level == pytest.approx(0.25 * math.exp(-2.0), rel=1e-12)


def test_line_model_on_flat_blocks():
    # constant 20 uA, 50 fF, 5 kohm stack, 0.2 V step, race 0.5 ns, step 0.6 ns old
    race = predict.Race(sense_ns=1.0, sl_ns=0.4, idle_mv=200.0, held_mv=(150.0, 450.0),
                        charge_fc=(10.0, 10.0), current_ua=(20.0, 20.0))
    levels = [0.05, 0.1, 0.15, 0.2, 0.25, 0.3, 0.35, 0.4, 0.45, 0.5]
    # 20 uA into 50 fF crosses 50 mV every 125 ps
    line = predict.Line(levels, [level / 5e3 * 1e6 for level in levels],
                        levels, [125.0 * (index + 1) for index in range(10)], 20.0)
    lines = predict.match_lines(race, line)
    assert lines["match"] == pytest.approx(0.2 + 20e-6 * 0.5e-9 / 50e-15, rel=1e-6)
    tau = 5e3 * 50e-15
    expected = 0.1 * (1.0 - math.exp(-0.5e-9 / tau)) + 0.2 * math.exp(-0.6e-9 / tau)
    assert lines["miss"] == pytest.approx(expected, rel=1e-4)
    assert lines["settled_mv"] == pytest.approx(100.0, rel=1e-4)


# --------------------------------------------------------------------------
# offset and noise
# --------------------------------------------------------------------------

def test_root_sum_of_squares():
    assert eq.rss(3.0, 4.0) == pytest.approx(5.0, rel=1e-12)
    assert eq.rss(1.0, 2.0, 2.0) == pytest.approx(3.0, rel=1e-12)


def test_quantization_of_one_step():
    assert eq.quantization_sigma(2e-3) == pytest.approx(2e-3 / math.sqrt(12.0), rel=1e-12)


def test_residual_of_a_centred_ideal_trim_is_the_quantization_alone():
    assert eq.residual_sigma(2e-3, 0.0, 1e-3, 0.0) == pytest.approx(2e-3 / math.sqrt(12.0), rel=1e-12)


def test_residual_adds_the_centring_error_in_quadrature():
    quantization = 2e-3 / math.sqrt(12.0)
    sigma = eq.residual_sigma(2e-3, 0.0, 0.0, 0.0)
    assert sigma == pytest.approx(math.sqrt(quantization ** 2 + 1e-3 ** 2), rel=1e-12)


def test_residual_matches_a_sampled_uniform_residual():
    # uniform residual over a step D around h, with D and h drawn as Gaussians
    import random
    draw = random.Random(7)
    lsb, step_sigma, shift, shift_sigma = 2.0, 0.3, 0.8, 0.05
    squares = []
    for _ in range(200000):
        step = draw.gauss(lsb, step_sigma)
        half = draw.gauss(shift, shift_sigma)
        squares.append((draw.random() * step - half) ** 2)
    sampled = math.sqrt(sum(squares) / len(squares))
    assert eq.residual_sigma(lsb, step_sigma, shift, shift_sigma) == pytest.approx(sampled, rel=0.01)


def test_sampled_noise_of_26_ff_at_27_c():
    # kT/C: 4.14e-21 J over 26 fF is 0.399 mV
    assert eq.sampled_noise(26e-15, 26.85) == pytest.approx(0.3990e-3, rel=1e-3)


def test_white_noise_through_an_integration_window():
    frequencies = [10.0 ** (exponent / 100.0) for exponent in range(300, 1401)]
    density = 10e-9
    window = 50e-12
    sigma = eq.window_noise(frequencies, [density] * len(frequencies), window)
    assert sigma == pytest.approx(density / math.sqrt(2.0 * window), rel=0.01)


def test_longer_window_halves_the_noise_power():
    frequencies = [10.0 ** (exponent / 100.0) for exponent in range(300, 1401)]
    short = eq.window_noise(frequencies, [1e-8] * len(frequencies), 50e-12)
    long = eq.window_noise(frequencies, [1e-8] * len(frequencies), 100e-12)
    assert long == pytest.approx(short / math.sqrt(2.0), rel=0.01)


def test_spread_of_known_samples():
    mean, sigma = eq.spread([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5.0 / 3.0), rel=1e-12)


# --------------------------------------------------------------------------
# worst-case picks, both orders
# --------------------------------------------------------------------------

@pytest.mark.parametrize("match, miss, side, value", [
    (0.45, 0.10, "match", 150.0),
    (0.50, 0.18, "miss", 120.0),
])
def test_margin_takes_the_worse_side(match, miss, side, value):
    margin, picked = eq.decision_margin(match, miss, 0.30, 1e-3)
    assert picked == side
    assert margin == pytest.approx(value, rel=1e-9)


def test_margin_sides_have_their_own_sigma():
    margin, side = eq.decision_margin(0.45, 0.10, 0.30, 10e-3, 1e-3)
    assert side == "match"
    assert margin == pytest.approx(15.0, rel=1e-9)
    margin, side = eq.decision_margin(0.45, 0.10, 0.30, 1e-3, 40e-3)
    assert side == "miss"
    assert margin == pytest.approx(5.0, rel=1e-9)


def test_margin_below_the_reference_is_negative():
    margin, side = eq.decision_margin(0.45, 0.35, 0.30, 1e-3)
    assert side == "miss"
    assert margin < 0.0


@pytest.mark.parametrize("order", [("typical", "sf_hot"), ("sf_hot", "typical")])
def test_worst_corner_in_either_order(order):
    figures = {"typical": {"margin_sigma": 120.0}, "sf_hot": {"margin_sigma": 35.0}}
    results = {name: figures[name] for name in order}
    assert eq.worst(results, "margin_sigma") == ("sf_hot", 35.0)


@pytest.mark.parametrize("order", [("typical", "fast_hot"), ("fast_hot", "typical")])
def test_largest_error_in_either_order(order):
    figures = {"typical": {"error_mv": 0.4}, "fast_hot": {"error_mv": 1.7}}
    results = {name: figures[name] for name in order}
    assert eq.worst(results, "error_mv", largest=True) == ("fast_hot", 1.7)


def test_agreement_is_a_magnitude():
    assert eq.agreement_pct(330.0, 300.0) == pytest.approx(10.0)
    assert eq.agreement_pct(270.0, 300.0) == pytest.approx(10.0)


def test_agreement_against_a_reversed_transistor_figure_is_large():
    assert eq.agreement_pct(300.0, -10.0) == pytest.approx(3100.0)


def test_agreement_against_a_vanished_difference_uses_the_resolution():
    assert eq.agreement_pct(0.5, 0.0) == pytest.approx(50.0)
    assert eq.agreement_pct(300.0, 0.0) == pytest.approx(30000.0)


def test_open_stack_leaves_a_matched_line():
    level = eq.settling_level(20e-6, math.inf, 50e-15, 0.5e-9, 0.2, 0.6e-9)
    assert level == pytest.approx(0.2 + 0.2, rel=1e-12)


def test_huge_stack_approaches_the_ramp():
    level = eq.settling_level(20e-6, 1e12, 50e-15, 0.5e-9, 0.0, 0.6e-9)
    assert level == pytest.approx(0.2, rel=1e-6)


def test_miss_without_a_stack_is_a_matched_line():
    race = predict.Race(sense_ns=1.0, sl_ns=0.4, idle_mv=200.0, held_mv=(150.0, 450.0),
                        charge_fc=(10.0, 10.0), current_ua=(20.0, 20.0))
    levels = [0.1, 0.2, 0.3, 0.4, 0.5]
    line = predict.Line(levels, [0.0] * 5, levels, [500.0, 750.0, 1000.0, 1250.0, 1500.0], 20.0)
    lines = predict.match_lines(race, line)
    assert lines["miss"] == pytest.approx(lines["match"], rel=1e-6)


def test_curve_crossing_of_a_resistor_and_a_source():
    stack = eq.Curve([0.0, 0.5], [0.0, 100e-6])
    source = eq.Curve([0.0, 0.5], [20e-6, 20e-6])
    assert eq.crossing(stack, source, 1e-6, 0.5) == pytest.approx(0.1, abs=1e-6)


def test_curves_that_never_cross_fail():
    with pytest.raises(eq.ModelError):
        eq.crossing(eq.Curve([0, 1], [0, 1e-6]), eq.Curve([0, 1], [1e-3, 1e-3]), 0.0, 1.0)


# --------------------------------------------------------------------------
# simulation output
# --------------------------------------------------------------------------

GOOD_LOG = "\n".join(["Doing analysis at TEMP = 27", "sense_ns = 1.012", "idle_mv = 267.7",
                      END_MARKER])


def test_clean_log_parses():
    simulate.check_log(GOOD_LOG)
    values = simulate.parse_values(GOOD_LOG, ["sense_ns", "idle_mv"])
    assert values == {"sense_ns": 1.012, "idle_mv": 267.7}


def test_missing_figure_fails():
    with pytest.raises(ParseError, match="missing"):
        simulate.parse_values(GOOD_LOG, ["sense_ns", "idle_mv", "q_low_fc"])


@pytest.mark.parametrize("text", ["idle_mv = ", "idle_mv = 26x.7", "idle_mv = nan", "idle_mv = inf"])
def test_garbled_figure_fails(text):
    with pytest.raises(ParseError):
        simulate.parse_values(f"sense_ns = 1\n{text}\n", ["sense_ns", "idle_mv"])


def test_figure_printed_twice_fails():
    with pytest.raises(ParseError, match="twice"):
        simulate.parse_values("idle_mv = 1\nidle_mv = 2\n", ["idle_mv"])


def test_truncated_log_fails():
    with pytest.raises(SimulationError, match="end marker"):
        simulate.check_log("sense_ns = 1.012\n")


@pytest.mark.parametrize("line", ["Error: no such vector inoise_spectrum",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Warning: meas tran t_sae failed!"])
def test_log_with_an_error_fails(line):
    with pytest.raises(SimulationError):
        simulate.check_log(f"sense_ns = 1\n{line}\n{END_MARKER}\n")


def test_nonzero_exit_fails():
    with pytest.raises(SimulationError, match="status 1"):
        simulate.check_log(GOOD_LOG, returncode=1)


def test_garbled_spectrum_fails():
    with pytest.raises(ParseError):
        simulate.parse_table("1e3 1e-6\n1e4 x\n", 2)
    with pytest.raises(ParseError):
        simulate.parse_table("1e3 1e-6 5\n", 2)
    with pytest.raises(ParseError):
        simulate.parse_table("", 2)


def test_bench_outside_signoff_fails(monkeypatch):
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    with pytest.raises(SimulationError, match="not run by signoff"):
        simulate.Corner.from_environment()


def test_mismatch_header_switches_the_mos_library(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib /kit/cornerMOSlv.lib mos_ss\n.lib /kit/cornerRES.lib res_wcs\n"
                      ".lib /kit/cornerMOShv.lib mos_ss\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    corner = simulate.Corner(header, netlist, tmp_path)
    text = corner.mismatch_header().read_text()
    assert "cornerMOSlv.lib mos_ss_mismatch" in text
    assert "cornerRES.lib res_wcs_mismatch" in text
    assert "cornerMOShv.lib mos_ss\n" in text


def test_header_without_a_mos_library_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* cells\n")
    with pytest.raises(SimulationError):
        simulate.Corner(header, netlist, tmp_path).mismatch_header()
