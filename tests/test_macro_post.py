# ==========================================================================
# test_macro_post.py   macro bench reference and measurements
# ==========================================================================
import math
import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import macro_plan as plan   # noqa: E402
import macro_post as post   # noqa: E402

VDD = 1.2


# ---------------------------------------------------------------- reference
def test_trits_known_answer():
    assert plan.parse_trits("1" + "0" * 14 + "x", "here") == (0x8000, 0xFFFE)


@pytest.mark.parametrize("text", ["10x", "1" * 15 + "2", "1" * 17])
def test_trits_garbled(text):
    with pytest.raises(plan.CaseError):
        plan.parse_trits(text, "here")


def test_match_cases():
    word = plan.parse_trits("1100xxxxxxxx0011", "w")
    assert plan.matches(word, *plan.parse_trits("1100101001010011", "k"))
    assert not plan.matches(word, *plan.parse_trits("1101101001010011", "k"))   # one-bit miss
    assert plan.matches(word, *plan.parse_trits("110x101001010011", "k"))       # the miss masked
    assert plan.matches(word, *plan.parse_trits("x" * 16, "k"))


def test_refused_cycles_expect_no_flag():
    pattern = plan.read_pattern()
    for cycle in plan.schedule():
        if cycle.kind.startswith("refused"):
            assert plan.expected_flags(cycle, pattern) == [0] * 16


def test_schedule_has_32_searches():
    assert sum(cycle.kind in plan.SEARCH_KINDS for cycle in plan.schedule()) == 32


def test_missing_case_file(tmp_path):
    with pytest.raises(plan.CaseError):
        plan.read_pattern(tmp_path / "none.txt")


# ---------------------------------------------------------------- waveforms
def write_waves(path, columns):
    names = list(columns)
    rows = zip(*(columns[name] for name in names))
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{value:.6e}" for value in row) for row in rows) + "\n")
    return path


def test_missing_waves(tmp_path):
    with pytest.raises(post.WaveError):
        post.read_waves(tmp_path / "none.txt")


def test_garbled_waves(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(clk)\n0 0\n1e-9 garbage\n2e-9 1.2\n")
    with pytest.raises(post.WaveError):
        post.read_waves(path)


def test_short_row(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("time v(clk)\n0 0\n1e-9\n2e-9 1.2\n")
    with pytest.raises(post.WaveError):
        post.read_waves(path)


def test_crossing_direction():
    time, ramp = [0.0, 1.0, 2.0, 3.0], [0.0, 1.2, 1.2, 0.0]
    assert post.crossings(time, ramp, 0.6) == [pytest.approx(0.5)]
    assert post.crossings(time, ramp, 0.6, rising=False) == [pytest.approx(2.5)]


def clock_waves(stop_ns, step_ns=0.01):
    time = [index * step_ns * 1e-9 for index in range(int(stop_ns / step_ns) + 1)]
    clock = [VDD if (t * 1e9 % plan.PERIOD) < plan.HIGH and t * 1e9 >= plan.PERIOD else 0.0 for t in time]
    return time, clock


def test_calibration_cycles_known_answer():
    time, clock = clock_waves(60)
    reset = [VDD if t > 2.5e-9 else 0.0 for t in time]
    done = [VDD if t > 40.1e-9 else 0.0 for t in time]    # just after the 8th rising edge
    waves = {"time": time, "v(clk)": clock, "v(rst_n)": reset, "v(cal_done)": done}
    assert post.calibration_cycles(waves, VDD) == 8


def test_calibration_never_done():
    time, clock = clock_waves(60)
    waves = {"time": time, "v(clk)": clock, "v(rst_n)": [VDD] * len(time), "v(cal_done)": [0.0] * len(time)}
    waves["v(rst_n)"][0] = 0.0
    assert math.isnan(post.calibration_cycles(waves, VDD))


def flag_waves(delays_ns):
    """Two accepted searches, in cycles 18 and 19; word 12 matches in the first and every word in the second."""
    cycles = plan.schedule()
    time, clock = clock_waves(plan.stop_time(cycles))
    waves = {"time": time, "v(clk)": clock}
    for word in range(16):
        values = []
        for t in time:
            ns = t * 1e9
            level = 0.0
            for cycle, delay in zip((cycles[17], cycles[18]), delays_ns):
                if cycle.edge + delay <= ns < cycle.edge + plan.PERIOD and (cycle.index == 19 or word == 12):
                    level = VDD
            values.append(level)
        waves[f"v(match{word})"] = values
    return waves, cycles


@pytest.mark.parametrize("delays, worst", [((1.5, 2.5), 2.5), ((2.5, 1.5), 2.5)])
def test_search_delay_picks_worst_in_both_orders(delays, worst):
    waves, cycles = flag_waves(delays)
    only = [cycle for cycle in cycles if cycle.index in (18, 19)]
    assert post.search_delay(waves, VDD, only, plan.read_pattern()) == pytest.approx(worst, abs=0.02)


def test_flag_errors_counts_a_wrong_flag():
    waves, cycles = flag_waves((1.5, 2.0))
    only = [cycle for cycle in cycles if cycle.index in (18, 19)]
    assert post.flag_errors(waves, VDD, only, plan.read_pattern(), report=lambda text: None) == 0
    waves["v(match3)"] = [0.0] * len(waves["time"])     # word 3 misses the all-masked search
    assert post.flag_errors(waves, VDD, only, plan.read_pattern(), report=lambda text: None) == 1


def test_energy_known_answer():
    cycles = plan.schedule()
    edge = next(cycle for cycle in cycles if cycle.kind == "energy").edge
    time = [0.0, (edge - 1) * 1e-9, (edge + 6) * 1e-9, 300e-9]
    waves = {"time": time, "i(vdd)": [-1e-3, -1e-3, -1e-3, -1e-3]}     # 1 mA for 5 ns at 1.2 V is 6 pJ
    assert post.search_energy(waves, VDD, cycles) == pytest.approx(6.0, rel=1e-6)
    waves["i(vdd)"] = [-2e-3] * 4
    assert post.search_energy(waves, VDD, cycles) == pytest.approx(12.0, rel=1e-6)
