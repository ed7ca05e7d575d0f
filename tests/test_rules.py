# ==========================================================================
# test_rules.py   own LU.b and wide-metal spacing measure
# ==========================================================================
import pathlib
import sys

import klayout.db as db
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402


def write(tmp_path, shapes, name="block"):
    """shapes: list of ((layer, datatype), (x0, y0, x1, y1)) in um, added in the given order."""
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (x0, y0, x1, y1) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(x0, y0, x1, y1))
    path = tmp_path / f"{name}.gds"
    layout.write(str(path))
    return path


def tie(x0, y0, x1, y1):
    return [(rules.ACTIV, (x0, y0, x1, y1)), (rules.PSD, (x0, y0, x1, y1)),
            (rules.CONT, (x0 + 0.1, y0 + 0.1, x0 + 0.26, y0 + 0.26))]


def n_plus(x0, y0, x1, y1):
    return [(rules.ACTIV, (x0, y0, x1, y1))]


# ---------------------------------------------------------------- LU.b
@pytest.mark.parametrize("order", ["tie_first", "device_first"])
def test_tie_distance_known_answer(tmp_path, order):
    shapes = [tie(0, 0, 1, 1), n_plus(5, 0, 10, 1)]
    if order == "device_first":
        shapes.reverse()
    result = rules.measure(write(tmp_path, [s for group in shapes for s in group]))
    assert result["tie_distance_um"] == pytest.approx(9.0, abs=0.01)
    assert result["tie_failures"] == 0


@pytest.mark.parametrize("order", ["tie_first", "device_first"])
def test_tie_too_far(tmp_path, order):
    shapes = [tie(0, 0, 1, 1), n_plus(5, 0, 10, 1), n_plus(30, 0, 31, 1)]
    if order == "device_first":
        shapes.reverse()
    result = rules.measure(write(tmp_path, [s for group in shapes for s in group]))
    assert result["tie_distance_um"] == pytest.approx(30.0, abs=0.01)
    assert result["tie_failures"] == 1


def test_tie_needs_a_contact(tmp_path):
    shapes = [(rules.ACTIV, (0, 0, 1, 1)), (rules.PSD, (0, 0, 1, 1))] + n_plus(5, 0, 10, 1)
    result = rules.measure(write(tmp_path, shapes))
    assert result["tie_distance_um"] == float("inf")
    assert result["tie_failures"] == 1


def test_n_plus_in_a_well_is_not_counted(tmp_path):
    shapes = tie(0, 0, 1, 1) + n_plus(40, 0, 41, 1) + [(rules.NWELL, (39, -1, 42, 2))]
    result = rules.measure(write(tmp_path, shapes))
    assert result["tie_failures"] == 0
    assert result["tie_distance_um"] == 0.0


# ---------------------------------------------------------------- wide-metal spacing
@pytest.mark.parametrize("order", ["wide_first", "thin_first"])
@pytest.mark.parametrize("space, expected", [(0.20, 1), (0.23, 0)])
def test_metal1_beside_wide_line(tmp_path, order, space, expected):
    wide = (rules.METALS["Metal1"], (0, 0, 5, 0.5))
    thin = (rules.METALS["Metal1"], (0, 0.5 + space, 5, 0.66 + space))
    shapes = [wide, thin] if order == "wide_first" else [thin, wide]
    result = rules.measure(write(tmp_path, shapes + tie(-30, -30, -29, -29)))
    assert result["wide_space_failures"] == expected


def test_metal2_needs_more_than_metal1(tmp_path):
    shapes = [(rules.METALS["Metal2"], (0, 0, 5, 0.5)), (rules.METALS["Metal2"], (0, 0.73, 5, 0.93))]
    result = rules.measure(write(tmp_path, shapes + tie(-30, -30, -29, -29)))
    assert result["wide_space_failures"] == 1


def test_thin_lines_and_short_runs_are_not_wide_cases(tmp_path):
    shapes = [
        (rules.METALS["Metal1"], (0, 0, 5, 0.2)), (rules.METALS["Metal1"], (0, 0.4, 5, 0.6)),
        (rules.METALS["Metal1"], (10, 0, 15, 0.5)), (rules.METALS["Metal1"], (10, 0.7, 10.8, 0.9)),
    ]
    result = rules.measure(write(tmp_path, shapes + tie(-30, -30, -29, -29)))
    assert result["wide_space_failures"] == 0


@pytest.mark.parametrize("space, expected", [(0.5, 1), (0.65, 0)])
def test_very_wide_metal3(tmp_path, space, expected):
    shapes = [(rules.METALS["Metal3"], (0, 0, 12, 11)), (rules.METALS["Metal3"], (0, 11 + space, 12, 11.5 + space))]
    result = rules.measure(write(tmp_path, shapes + tie(-30, -30, -29, -29)))
    assert result["wide_space_failures"] == expected


@pytest.mark.parametrize("space, expected", [(4.0, 1), (5.5, 0)])
def test_topmetal2(tmp_path, space, expected):
    shapes = [(rules.METALS["TopMetal2"], (0, 0, 60, 6)), (rules.METALS["TopMetal2"], (0, 6 + space, 60, 8 + space))]
    result = rules.measure(write(tmp_path, shapes + tie(-30, -30, -29, -29)))
    assert result["wide_space_failures"] == expected


# ---------------------------------------------------------------- inputs that must fail
def test_missing_gds_fails(tmp_path):
    assert rules.main([str(tmp_path / "absent.gds")]) == 1


def test_garbled_gds_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 not a stream")
    assert rules.main([str(path)]) == 1


def test_empty_cell_fails(tmp_path):
    layout = db.Layout()
    layout.create_cell("empty")
    path = tmp_path / "empty.gds"
    layout.write(str(path))
    assert rules.main([str(path)]) == 1


def test_report_lines(tmp_path, capsys):
    path = write(tmp_path, tie(0, 0, 1, 1) + n_plus(5, 0, 10, 1))
    assert rules.main([str(path)]) == 0
    out = capsys.readouterr().out
    assert "lu_b_distance_um = 9.000" in out
    assert "lu_b_failures = 0" in out
    assert "wide_space_failures = 0" in out
