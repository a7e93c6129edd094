"""Layout rule figures on drawn test layouts"""

import math
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

import layout_rules

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "layout_rules.py"

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)

# name, layer, width above, run above, smallest space, search window
CLASSES = [
    ("metal1_wide", METAL1, 0.3, 1.0, 0.22, 10.0),
    ("metal2_wide", METAL2, 0.39, 1.0, 0.24, 10.0),
    ("metal3_wide", METAL3, 0.39, 1.0, 0.24, 10.0),
    ("metal4_wide", METAL4, 0.39, 1.0, 0.24, 10.0),
    ("metal5_wide", METAL5, 0.39, 1.0, 0.24, 10.0),
    ("metal1_10um", METAL1, 10.0, 10.0, 0.6, 10.0),
    ("metal2_10um", METAL2, 10.0, 10.0, 0.6, 10.0),
    ("metal3_10um", METAL3, 10.0, 10.0, 0.6, 10.0),
    ("metal4_10um", METAL4, 10.0, 10.0, 0.6, 10.0),
    ("metal5_10um", METAL5, 10.0, 10.0, 0.6, 10.0),
    ("topmetal2_wide", TOPMETAL2, 5.0, 50.0, 5.0, 20.0),
]
CLASS_BY_NAME = {entry[0]: entry for entry in CLASSES}


def write_gds(folder, shapes, name="layout.gds", cells=("top",)):
    """A GDS file with the given (layer, x1, y1, x2, y2) boxes in um, all in the first cell."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(cells[0])
    for other in cells[1:]:
        layout.create_cell(other).shapes(layout.layer(*METAL1)).insert(db.DBox(0, 0, 1, 1))
    for layer, x1, y1, x2, y2 in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = Path(folder) / name
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    """A contacted substrate tie."""
    middle_x, middle_y = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03),
            (CONT, middle_x - 0.08, middle_y - 0.08, middle_x + 0.08, middle_y + 0.08)]


def nplus(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2)]


def figures(folder, shapes, capsys):
    """Figures that the script prints for a layout, by name."""
    path = write_gds(folder, shapes)
    assert layout_rules.main([str(path)]) == 0
    printed = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        printed[name] = float(value)
    return printed


def run_script(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


# LU.b


@pytest.mark.parametrize("length, expected", [(20.01, 20.01), (19.99, 19.99)])
def test_latchup_limit_broken_and_cleared_by_10_nm(tmp_path, capsys, length, expected):
    shapes = tie(-1.0, 0.0, 0.0, 1.0) + nplus(0.5, 0.0, length, 1.0)
    printed = figures(tmp_path, shapes, capsys)
    assert printed["lu_b_distance_um"] == pytest.approx(expected, abs=0.001)
    assert printed["lu_b_nplus_areas"] == 1 and printed["lu_b_ties"] == 1


def test_latchup_farthest_point_in_the_middle_of_an_edge(tmp_path, capsys):
    shapes = tie(-1.5, 0.0, -0.5, 1.0) + tie(40.52, 0.0, 41.52, 1.0) + nplus(0.0, 0.0, 40.02, 1.0)
    assert figures(tmp_path, shapes, capsys)["lu_b_distance_um"] == pytest.approx(20.51, abs=0.001)


def test_latchup_distance_is_euclidean(tmp_path, capsys):
    # Two small ties below a long area put its farthest point mid-edge and diagonal to both
    shapes = tie(-1.0, -1.0, 0.0, 0.0) + tie(30.0, -1.0, 31.0, 0.0) + nplus(0.0, 12.0, 30.0, 13.244)
    expected = math.hypot(15.0, 13.244)
    assert figures(tmp_path, shapes, capsys)["lu_b_distance_um"] == pytest.approx(expected, abs=0.001)


def test_latchup_guard_ring_counts_from_its_inner_edge(tmp_path, capsys):
    ring = [(-21.01, -21.01, 21.01, -20.01), (-21.01, 20.01, 21.01, 21.01),
            (-21.01, -20.01, -20.01, 20.01), (20.01, -20.01, 21.01, 20.01)]
    shapes = [shape for box in ring for shape in tie(*box)] + nplus(-1.0, -1.0, 1.0, 1.0)
    assert figures(tmp_path, shapes, capsys)["lu_b_distance_um"] == pytest.approx(20.01, abs=0.001)


@pytest.mark.parametrize("near_first", [True, False])
def test_latchup_nearer_tie_counts(tmp_path, capsys, near_first):
    near, far = tie(-6.0, 0.0, -5.0, 1.0), tie(12.0, 0.0, 13.0, 1.0)
    shapes = (near + far if near_first else far + near) + nplus(0.0, 0.0, 1.0, 1.0)
    printed = figures(tmp_path, shapes, capsys)
    assert printed["lu_b_distance_um"] == pytest.approx(6.0, abs=0.001)
    assert printed["lu_b_ties"] == 2


@pytest.mark.parametrize("worse_first", [True, False])
def test_latchup_worse_area_wins_in_either_order(tmp_path, capsys, worse_first):
    worse, better = nplus(1.0, 0.0, 18.0, 1.0), nplus(-12.0, 0.0, -1.0, 1.0)
    shapes = tie(-0.5, 0.0, 0.5, 1.0) + (worse + better if worse_first else better + worse)
    printed = figures(tmp_path, shapes, capsys)
    assert printed["lu_b_distance_um"] == pytest.approx(17.5, abs=0.001)
    assert printed["lu_b_nplus_areas"] == 2


def test_latchup_ignores_wells_and_uncontacted_p_plus(tmp_path, capsys):
    shapes = tie(-1.0, 0.0, 0.0, 1.0) + nplus(0.5, 0.0, 15.0, 1.0)

    # Add an N+ tap in NWell, a contacted P+ area in NWell and an uncontacted P+ island
    shapes += [(NWELL, 20.0, -5.0, 60.0, 5.0), (ACTIV, 21.0, 0.0, 59.0, 1.0)]
    shapes += [(NWELL, 13.5, 1.5, 15.5, 3.5), (ACTIV, 14.0, 2.0, 15.0, 3.0), (PSD, 13.9, 1.9, 15.1, 3.1),
               (CONT, 14.42, 2.42, 14.58, 2.58)]
    shapes += [(ACTIV, 15.5, 0.0, 16.5, 1.0), (PSD, 15.4, -0.1, 16.6, 1.1)]

    printed = figures(tmp_path, shapes, capsys)
    assert printed["lu_b_distance_um"] == pytest.approx(15.0, abs=0.001)
    assert printed["lu_b_nplus_areas"] == 1 and printed["lu_b_ties"] == 1


def test_latchup_without_nplus_reads_zero(tmp_path, capsys):
    printed = figures(tmp_path, [(METAL1, 0, 0, 1, 1)], capsys)
    assert printed["lu_b_distance_um"] == 0 and printed["lu_b_nplus_areas"] == 0


@pytest.mark.parametrize("p_plus", [[], [(ACTIV, -1.0, 0.0, 0.0, 1.0), (PSD, -1.1, -0.1, 0.1, 1.1)]])
def test_latchup_without_a_tie_fails(tmp_path, p_plus):
    result = run_script(write_gds(tmp_path, p_plus + nplus(0.5, 0.0, 5.0, 1.0)))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr and "lu_b_distance_um" not in result.stdout


# Wide-metal spacing


def wide_pair(layer, width, run, space, neighbour_width, below=False):
    """A line just wider than the class beside a narrower neighbour, with the given run and space."""
    wide = (layer, 0.0, 0.0, run + 1.0, width + 0.2)
    if below:
        return [wide, (layer, 0.5, -space - neighbour_width, 0.5 + run, -space)]
    return [wide, (layer, 0.5, width + 0.2 + space, 0.5 + run, width + 0.2 + space + neighbour_width)]


def neighbour_width(layer):
    return 2.0 if layer == TOPMETAL2 else 0.2


@pytest.mark.parametrize("name", CLASS_BY_NAME)
@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_wide_space_broken_and_cleared_by_10_nm(tmp_path, capsys, name, offset):
    _, layer, width, run, space, _ = CLASS_BY_NAME[name]
    printed = figures(tmp_path, wide_pair(layer, width, run + 0.5, space + offset, neighbour_width(layer)), capsys)
    assert printed[f"{name}_space_um"] == pytest.approx(space + offset, abs=1e-6)
    assert printed[f"{name}_lines"] == 1


@pytest.mark.parametrize("name", ["metal1_wide", "metal3_wide", "metal2_10um", "topmetal2_wide"])
@pytest.mark.parametrize("extra, counts", [(0.0, False), (0.01, True)])
def test_wide_space_run_must_pass_the_limit(tmp_path, capsys, name, extra, counts):
    _, layer, width, run, space, window = CLASS_BY_NAME[name]
    shapes = wide_pair(layer, width, run + extra, space - 0.01, neighbour_width(layer))
    expected = space - 0.01 if counts else window
    assert figures(tmp_path, shapes, capsys)[f"{name}_space_um"] == pytest.approx(expected, abs=1e-6)


@pytest.mark.parametrize("width, lines", [(0.3, 0), (0.31, 1)])
def test_metal1_line_must_be_wider_than_the_limit(tmp_path, capsys, width, lines):
    shapes = [(METAL1, 0.0, 0.0, 5.0, width), (METAL1, 0.0, width + 0.19, 5.0, width + 0.39)]
    printed = figures(tmp_path, shapes, capsys)
    assert printed["metal1_wide_lines"] == lines
    assert printed["metal1_wide_space_um"] == pytest.approx(0.19 if lines else 10.0, abs=1e-6)


@pytest.mark.parametrize("name", ["metal1_wide", "metal5_10um", "topmetal2_wide"])
@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_wide_beside_wide(tmp_path, capsys, name, offset):
    _, layer, width, run, space, _ = CLASS_BY_NAME[name]
    line = width + 0.2
    shapes = [(layer, 0.0, 0.0, run + 1.0, line), (layer, 0.0, line + space + offset, run + 1.0, 2 * line + space + offset)]
    printed = figures(tmp_path, shapes, capsys)
    assert printed[f"{name}_space_um"] == pytest.approx(space + offset, abs=1e-6)
    assert printed[f"{name}_lines"] == 2


def test_narrow_beside_narrow_does_not_count(tmp_path, capsys):
    shapes = [(METAL2, 0.0, 0.0, 20.0, 0.3), (METAL2, 0.0, 0.51, 20.0, 0.81)]
    printed = figures(tmp_path, shapes, capsys)
    assert printed["metal2_wide_lines"] == 0 and printed["metal2_wide_space_um"] == 10.0


@pytest.mark.parametrize("closer_below", [True, False])
def test_wide_space_takes_the_smaller_of_two(tmp_path, capsys, closer_below):
    low, high = (0.23, 0.25) if closer_below else (0.25, 0.23)
    shapes = [(METAL1, 0.0, 0.0, 5.0, 0.5), (METAL1, 0.0, -low - 0.2, 5.0, -low),
              (METAL1, 0.0, 0.5 + high, 5.0, 0.7 + high)]
    assert figures(tmp_path, shapes, capsys)["metal1_wide_space_um"] == pytest.approx(0.23, abs=1e-6)


@pytest.mark.parametrize("space, expected", [(9.99, 9.99), (10.5, 10.0)])
def test_wide_space_window(tmp_path, capsys, space, expected):
    shapes = wide_pair(METAL4, 0.39, 2.0, space, 0.2)
    assert figures(tmp_path, shapes, capsys)["metal4_wide_space_um"] == pytest.approx(expected, abs=1e-6)


def test_topmetal2_wide_line_in_an_inductor_does_not_count(tmp_path, capsys):
    shapes = wide_pair(TOPMETAL2, 5.0, 51.0, 4.0, 2.0) + [(IND, -1.0, -1.0, 53.0, 6.0)]
    printed = figures(tmp_path, shapes, capsys)
    assert printed["topmetal2_wide_lines"] == 0 and printed["topmetal2_wide_space_um"] == 20.0


def test_every_class_is_printed_with_its_count(tmp_path, capsys):
    printed = figures(tmp_path, tie(-1, 0, 0, 1) + nplus(0.5, 0, 2, 1), capsys)
    expected = {"lu_b_distance_um", "lu_b_nplus_areas", "lu_b_ties"}
    for name, *_, window in CLASSES:
        expected |= {f"{name}_lines", f"{name}_space_um"}
        assert printed[f"{name}_space_um"] == window and printed[f"{name}_lines"] == 0
    assert set(printed) == expected


# Inputs that must fail


def test_missing_file_fails(tmp_path):
    result = run_script(tmp_path / "absent.gds")
    assert result.returncode != 0 and "cannot read" in result.stderr


def test_garbled_files_fail(tmp_path):
    text = tmp_path / "text.gds"
    text.write_text("not a layout\n")
    result = run_script(text)
    assert result.returncode != 0 and "not a GDS file" in result.stderr

    whole = write_gds(tmp_path, tie(-1, 0, 0, 1) + nplus(0.5, 0, 2, 1)).read_bytes()
    cut = tmp_path / "cut.gds"
    cut.write_bytes(whole[: len(whole) // 2])
    result = run_script(cut)
    assert result.returncode != 0 and "garbled" in result.stderr and " = " not in result.stdout


def test_empty_layout_fails(tmp_path):
    result = run_script(write_gds(tmp_path, []))
    assert result.returncode != 0 and "no shapes" in result.stderr


def test_layout_without_cells_fails(tmp_path):
    path = tmp_path / "none.gds"
    layout = db.Layout()
    layout.write(str(path))
    result = run_script(path)
    assert result.returncode != 0 and "no top cell" in result.stderr


def test_cell_choice(tmp_path):
    path = write_gds(tmp_path, [(METAL1, 0, 0, 5, 0.5)], cells=("top", "other"))
    result = run_script(path)
    assert result.returncode != 0 and "2 top cells" in result.stderr

    result = run_script(path, "--cell", "top")
    assert result.returncode == 0 and "metal1_wide_lines = 1" in result.stdout

    result = run_script(path, "--cell", "absent")
    assert result.returncode != 0 and "no cell absent" in result.stderr


# Rule check


@pytest.mark.parametrize("length, code", [(19.99, 0), (20.01, 1)])
def test_check_latchup(tmp_path, length, code):
    path = write_gds(tmp_path, tie(-1.0, 0.0, 0.0, 1.0) + nplus(0.5, 0.0, length, 1.0))
    result = run_script(str(path), "--check")
    assert result.returncode == code
    assert ("LU.b distance" in result.stderr) == bool(code)


@pytest.mark.parametrize("offset, code", [(0.01, 0), (-0.01, 1)])
def test_check_wide_space(tmp_path, offset, code):
    _, layer, width, run, space, _ = CLASS_BY_NAME["metal3_wide"]
    shapes = [*tie(0.0, -30.0, 1.0, -29.0), *nplus(0.0, -28.0, 1.0, -27.0)]
    shapes += wide_pair(layer, width, run + 0.5, space + offset, neighbour_width(layer))
    result = run_script(str(write_gds(tmp_path, shapes)), "--check")
    assert result.returncode == code
    assert ("metal3_wide space" in result.stderr) == bool(code)


def test_check_needs_nplus(tmp_path):
    result = run_script(str(write_gds(tmp_path, [*tie(0.0, 0.0, 1.0, 1.0)])), "--check")
    assert result.returncode == 1 and "no N+ Activ" in result.stderr
