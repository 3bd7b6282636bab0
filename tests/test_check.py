import random
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from agc_primitives import tech
from agc_primitives.check import check_gds, main
from agc_primitives.placement import load_record
from agc_primitives.tiler import write_gds
from agc_primitives.units import RING_TAP

CASES = Path(__file__).parent / "cases"
RECORDS = {
    "nmos": CASES / "records" / "good_pair_n_2x6.toml",
    "pmos": CASES / "check" / "pair_p_2x6.toml",
    "tapring": CASES / "records" / "good_tapring.toml",
    "triple": CASES / "check" / "triple_n.toml",
    "series": CASES / "records" / "good_resistors_series.toml",
    "parallel": CASES / "records" / "good_resistors_parallel.toml",
    "loads": CASES / "records" / "good_loads.toml",
    "split": CASES / "records" / "good_split.toml",
    "single": CASES / "records" / "good_single.toml",
}
RING_LAYERS = ("tap", "licon", "li", "mcon", "met1")


@pytest.fixture(scope="module")
def clean(tmp_path_factory):
    folder = tmp_path_factory.mktemp("clean")
    return {case: write_gds(load_record(path), folder / f"{case}.gds") for case, path in RECORDS.items()}


def layer(layout, name):
    return layout.layer(*tech.LAYERS[name])


def open_layout(path):
    layout = db.Layout()
    layout.read(str(path))
    return layout, layout.top_cell()


def save(layout, folder, name="damaged.gds"):
    path = folder / name
    layout.write(str(path))
    return path


def unit_shapes(layout, top, case):
    """Diff and poly shapes of each unit, keyed by its placement label and position."""
    rows = load_record(RECORDS[case]).rows
    diffs = list(top.shapes(layer(layout, "diff")).each())
    bottoms = sorted({shape.bbox().bottom for shape in diffs})
    polys = list(top.shapes(layer(layout, "poly")).each())

    units = {}
    for row, bottom in enumerate(bottoms):
        in_row = [shape for shape in diffs if shape.bbox().bottom == bottom]
        for column, diff in enumerate(sorted(in_row, key=lambda shape: shape.bbox().left)):
            poly = [shape for shape in polys if shape.bbox().overlaps(diff.bbox())]
            units[(rows[row][column], row + 1, column + 1)] = [diff, *poly]
    return units


def resistor_shapes(layout, top, case):
    """Poly and body marker of each resistor unit, keyed like unit_shapes."""
    rows = load_record(RECORDS[case]).rows
    polys = list(top.shapes(layer(layout, "poly")).each())
    markers = list(top.shapes(layer(layout, "poly_res")).each())
    bottoms = sorted({shape.bbox().bottom for shape in polys})

    units = {}
    for row, bottom in enumerate(bottoms):
        in_row = sorted((shape for shape in polys if shape.bbox().bottom == bottom), key=lambda shape: shape.bbox().left)
        for column, poly in enumerate(in_row):
            marker = [shape for shape in markers if shape.bbox().inside(poly.bbox())]
            units[(rows[row][column], row + 1, column + 1)] = [poly, *marker]
    return units


def move_units(path, folder, case, moves):
    layout, top = open_layout(path)
    finder = resistor_shapes if load_record(RECORDS[case]).is_resistor else unit_shapes
    for (label, _, _), shapes in finder(layout, top, case).items():
        if label in moves:
            for shape in shapes:
                shape.transform(db.Trans(*moves[label]))
    return save(layout, folder)


def centroid_problems(result):
    return [problem for problem in result.problems if problem.startswith("centroids")]


@pytest.mark.parametrize("case", ["nmos", "pmos", "tapring", "triple", "series", "parallel", "loads", "split", "single"])
def test_clean_cells_pass(clean, case):
    result = check_gds(clean[case])

    assert result.passed, result.problems
    assert result.name == load_record(RECORDS[case]).name


def test_clean_pair_figures(clean):
    result = check_gds(clean["nmos"])

    assert result.rows == [6, 6]
    assert result.dummies == 4
    assert set(result.centroids) == {"GA", "GB"}
    assert (result.worst.dx, result.worst.dy) == (0, 0)


def test_split_pair_is_grouped_by_gate(clean):
    result = check_gds(clean["split"])

    assert set(result.centroids) == {"INN", "INP"}
    assert (result.worst.dx, result.worst.dy) == (0, 0)


@pytest.mark.parametrize("axis", [0, 1])
def test_one_grid_step_passes(clean, tmp_path, axis):
    step = [0, 0]
    step[axis] = tech.GRID
    result = check_gds(move_units(clean["nmos"], tmp_path, "nmos", {"A": step}))

    assert result.passed, result.problems
    assert (result.worst.dx, result.worst.dy) == tuple(step)


@pytest.mark.parametrize("axis", [0, 1])
def test_two_grid_steps_fail(clean, tmp_path, axis):
    step = [0, 0]
    step[axis] = 2 * tech.GRID
    result = check_gds(move_units(clean["nmos"], tmp_path, "nmos", {"A": step}))

    assert not result.passed
    assert result.problems == [f"centroids of GA and GB differ by {step[0]}, {step[1]} nm"]


@pytest.mark.parametrize("moved, offset", [("A", "10, 0"), ("B", "-10, 0")])
def test_unequal_offsets_in_both_orders(clean, tmp_path, moved, offset):
    result = check_gds(move_units(clean["pmos"], tmp_path, "pmos", {moved: (10, 0)}))

    assert result.problems == [f"centroids of GA and GB differ by {offset} nm"]


def test_worst_pair_is_reported(clean, tmp_path):
    result = check_gds(move_units(clean["triple"], tmp_path, "triple", {"A": (10, 0), "C": (-5, 0)}))

    assert len(result.offsets) == 3
    assert centroid_problems(result) == ["centroids of DC and IN differ by -15, 0 nm"]


def test_partial_move_reports_fractions(clean, tmp_path):
    layout, top = open_layout(clean["nmos"])
    for shape in unit_shapes(layout, top, "nmos")[("A", 1, 2)]:
        shape.transform(db.Trans(0, 30))
    result = check_gds(save(layout, tmp_path))

    assert result.problems == ["centroids of GA and GB differ by 0, 7.5 nm"]


def cut(layout, top, box, names):
    for name in names:
        shapes = top.shapes(layer(layout, name))
        remaining = db.Region(shapes) - db.Region(box)
        shapes.clear()
        shapes.insert(remaining)


@pytest.mark.parametrize("case", ["nmos", "tapring"])
def test_open_ring_fails(clean, tmp_path, case):
    layout, top = open_layout(clean[case])
    ring = top.bbox_per_layer(layer(layout, "tap"))
    middle = ring.center().y
    gap = db.Box(ring.right - RING_TAP - 10, middle - 200, ring.right + 10, middle + 200)
    cut(layout, top, gap, RING_LAYERS)
    result = check_gds(save(layout, tmp_path))

    # with a body tie across the middle, the cut opens one of the two holes
    expected = "the tap encloses nothing" if case == "tapring" else "device shapes outside the ring"
    ring_problems = [problem for problem in result.problems if "guard ring" in problem]
    assert len(ring_problems) == 1 and ring_problems[0].startswith("guard ring open or missing")
    assert expected in ring_problems[0]


def test_missing_ring_fails(clean, tmp_path):
    layout, top = open_layout(clean["pmos"])
    top.shapes(layer(layout, "tap")).clear()
    result = check_gds(save(layout, tmp_path))

    assert result.problems == ["guard ring open or missing (no tap)"]


def test_device_outside_ring_fails(clean, tmp_path):
    layout, top = open_layout(clean["nmos"])
    ring = top.bbox_per_layer(layer(layout, "tap"))
    top.shapes(layer(layout, "diff")).insert(db.Box(ring.right + 1000, 0, ring.right + 1500, 500))
    result = check_gds(save(layout, tmp_path))

    assert result.problems == ["guard ring open or missing (1 device shapes outside the ring)"]


@pytest.mark.parametrize("row, column, end", [(1, 1, "left"), (2, 6, "right")])
def test_missing_end_dummy_fails(clean, tmp_path, row, column, end):
    layout, top = open_layout(clean["nmos"])
    for shape in unit_shapes(layout, top, "nmos")[("D", row, column)]:
        shape.delete()
    result = check_gds(save(layout, tmp_path))

    assert result.problems == [f"row {row} lacks its end dummy at the {end}"]


def test_gate_at_diff_edge_fails_extraction(clean, tmp_path):
    layout, top = open_layout(clean["nmos"])
    diff = unit_shapes(layout, top, "nmos")[("A", 1, 2)][0].bbox()
    edge = db.Box(diff.left - 100, diff.bottom - 200, diff.left + 100, diff.top + 200)
    top.shapes(layer(layout, "poly")).insert(edge)
    result = check_gds(save(layout, tmp_path))

    assert len(result.problems) == 1
    assert result.problems[0].startswith("extraction failed (Expected two polygons on diff")


def test_missing_file_fails(tmp_path):
    result = check_gds(tmp_path / "absent.gds")

    assert not result.passed
    assert result.problems == ["no such file"]


def test_random_bytes_fail(tmp_path):
    path = tmp_path / "noise.gds"
    path.write_bytes(random.Random(130).randbytes(4096))
    result = check_gds(path)

    assert not result.passed
    assert result.problems[0].startswith("unreadable GDS")


def test_truncated_gds_fails(clean, tmp_path):
    data = clean["nmos"].read_bytes()
    path = tmp_path / "truncated.gds"
    path.write_bytes(data[: len(data) // 2])
    result = check_gds(path)

    assert not result.passed
    assert result.problems[0].startswith("unreadable GDS")


def test_top_cells_counted(clean, tmp_path):
    layout = db.Layout()
    layout.write(str(tmp_path / "empty.gds"))
    layout, top = open_layout(clean["tapring"])
    layout.create_cell("stray")

    assert check_gds(tmp_path / "empty.gds").problems == ["no top cell"]
    assert check_gds(save(layout, tmp_path)).problems[0].startswith("2 top cells")


def test_cli_exit_codes(clean, tmp_path, capsys):
    assert main([str(clean["nmos"]), str(clean["tapring"])]) == 0
    assert capsys.readouterr().out == "PASS good_pair_n_2x6\nPASS good_tapring\n"

    missing = tmp_path / "absent.gds"
    assert main([str(clean["nmos"]), str(missing)]) == 1
    assert capsys.readouterr().out.splitlines() == ["PASS good_pair_n_2x6", f"FAIL {missing}: no such file"]

    with pytest.raises(SystemExit) as usage:
        main([])
    assert usage.value.code == 2


def test_cli_as_command(clean, tmp_path):
    damaged = move_units(clean["nmos"], tmp_path, "nmos", {"B": (0, 10)})
    command = [sys.executable, "-m", "agc_primitives.check", str(damaged)]
    run = subprocess.run(command, capture_output=True, text=True)

    assert run.returncode == 1
    assert run.stdout == "FAIL good_pair_n_2x6: centroids of GA and GB differ by 0, -10 nm\n"


@pytest.mark.parametrize("case", ["series", "parallel"])
def test_resistor_units_group_into_their_devices(clean, case):
    result = check_gds(clean[case])

    # a series chain's inner nodes carry no label, so its units join through them
    assert set(result.centroids) == {"NA/PA", "NB/PB"}
    assert result.rows == [6, 6] and result.dummies == 4


@pytest.mark.parametrize("moved, offset", [("A", "10, 0"), ("B", "-10, 0")])
def test_resistor_centroid_offset_fails_in_both_orders(clean, tmp_path, moved, offset):
    result = check_gds(move_units(clean["series"], tmp_path, "series", {moved: (10, 0)}))

    assert result.problems == [f"centroids of NA/PA and NB/PB differ by {offset} nm"]


def test_resistor_offset_of_one_grid_step_passes(clean, tmp_path):
    result = check_gds(move_units(clean["series"], tmp_path, "series", {"A": (0, tech.GRID)}))

    assert result.passed, result.problems
    assert (result.worst.dx, result.worst.dy) == (0, tech.GRID)


def test_resistor_end_dummy_missing_fails(clean, tmp_path):
    layout, top = open_layout(clean["parallel"])
    for shape in resistor_shapes(layout, top, "parallel")[("D", 2, 6)]:
        shape.delete()
    result = check_gds(save(layout, tmp_path))

    assert "row 2 lacks its end dummy at the right" in result.problems
