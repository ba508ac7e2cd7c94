import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import rules  # noqa: E402

SCRIPT = ROOT / "layout" / "rules.py"

# Typed again from the kit's layer map, so that a wrong number in rules.py fails.
ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
IND = (27, 0)


def write_gds(path, boxes, child_boxes=(), child_origins=()):
    """Boxes in um as (layer, x1, y1, x2, y2), drawn in order; the child cell is placed at each origin."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    for layer, *corners in boxes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
    if child_boxes:
        child = layout.create_cell("CHILD")
        for layer, *corners in child_boxes:
            child.shapes(layout.layer(*layer)).insert(db.DBox(*corners))
        for x, y in child_origins:
            top.insert(db.DCellInstArray(child.cell_index(), db.DTrans(db.DVector(x, y))))
    layout.write(str(path))
    return path


def run_rules(path, *options):
    return subprocess.run([sys.executable, str(SCRIPT), str(path), *options],
                          capture_output=True, text=True, timeout=60)


def figures(output):
    values = {}
    for line in output.splitlines():
        name, value = line.split(" = ")
        values[name] = float(value)
    return values


def tie(x1, y1, x2, y2):
    return [(ACTIV, x1, y1, x2, y2), (PSD, x1 - 0.1, y1 - 0.1, x2 + 0.1, y2 + 0.1)]


def mirror(box, side):
    """The box as drawn (side 1) or mirrored about x = 0.5 (side -1)."""
    layer, x1, y1, x2, y2 = box
    if side == 1:
        return box
    return (layer, 1 - x2, y1, 1 - x1, y2)


def lub(path):
    layout, cell = rules.read_top_cell(path, None)
    nplus, ties = rules.latchup_areas(layout, cell)
    distance, _ = rules.greatest_tie_distance(nplus, ties)
    return distance * layout.dbu


# LU.b

@pytest.mark.parametrize("gap, expected", [(9.0, 19.0), (11.0, 21.0)])
def test_lub_far_edge_of_nplus(tmp_path, gap, expected):
    boxes = [(ACTIV, 0, 0, 10, 2), *tie(-gap - 1, 0, -gap, 2)]
    result = run_rules(write_gds(tmp_path / "lub.gds", boxes))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout)["lub_max_um"] == pytest.approx(expected, abs=0.01)


def test_lub_is_euclidean(tmp_path):
    # far corner at (12, 16) from the tie corner at the origin
    boxes = [(ACTIV, 0.3, 0.3, 12, 16), *tie(-1, -1, 0, 0)]
    assert lub(write_gds(tmp_path / "corner.gds", boxes)) == pytest.approx(20.0, abs=0.01)


@pytest.mark.parametrize("side", [1, -1])
def test_lub_takes_the_worse_of_two_areas(tmp_path, side):
    areas = [(ACTIV, 1 + 2, 0, 1 + 7, 1), (ACTIV, -13, 0, -3, 1)]
    boxes = tie(0, 0, 1, 1) + [mirror(box, side) for box in areas[::side]]
    assert lub(write_gds(tmp_path / "two.gds", boxes)) == pytest.approx(13.0, abs=0.01)


def test_lub_ring_tie_around_nplus(tmp_path):
    ring = [*tie(-10, -10, 10, -9), *tie(-10, 9, 10, 10), *tie(-10, -9, -9, 9), *tie(9, -9, 10, 9)]
    boxes = ring + [(ACTIV, -1, -1, 1, 1)]
    assert lub(write_gds(tmp_path / "ring.gds", boxes)) == pytest.approx(9.0, abs=0.01)


def test_lub_skips_wells_and_blocks(tmp_path):
    boxes = [
        *tie(0, 0, 1, 1),
        (ACTIV, 11, 0, 16, 1),
        # PMOS and an ntap in a well, neither a tie nor N+ outside a well
        (NWELL, 20, -5, 60, 5), (ACTIV, 20.5, 0, 59.5, 1), (PSD, 20.5, 0, 30, 1),
        # HBT base and PWell:block
        (ACTIV, -40, 0, -30, 1), (NSD_BLOCK, -41, -1, -29, 2),
        (ACTIV, -60, 0, -50, 1), (PWELL_BLOCK, -61, -1, -49, 2),
    ]
    assert lub(write_gds(tmp_path / "wells.gds", boxes)) == pytest.approx(15.0, abs=0.01)


def test_lub_reads_placed_cells(tmp_path):
    path = write_gds(tmp_path / "placed.gds", tie(0, 0, 1, 1),
                     child_boxes=[(ACTIV, 0, 0, 2, 1)], child_origins=[(3, 0), (30, 0)])
    assert lub(path) == pytest.approx(31.0, abs=0.01)


def test_lub_without_tie_fails(tmp_path):
    result = run_rules(write_gds(tmp_path / "untied.gds", [(ACTIV, 0, 0, 10, 2)]))
    assert result.returncode != 0
    assert "no substrate tie" in result.stderr


def test_lub_without_nplus_fails(tmp_path):
    result = run_rules(write_gds(tmp_path / "ties_only.gds", tie(0, 0, 1, 1)))
    assert result.returncode != 0
    assert "no N+" in result.stderr


# Wide-line spaces

RULES = [
    # name, layer, space, width, run, neighbour width
    ("m1e", (8, 0), 0.22, 0.3, 1.0, 0.16),
    ("m1f", (8, 0), 0.6, 10.0, 10.0, 0.16),
    *[(f"m{n}e", (gds, 0), 0.24, 0.39, 1.0, 0.2) for n, gds in ((2, 10), (3, 30), (4, 50), (5, 67))],
    *[(f"m{n}f", (gds, 0), 0.6, 10.0, 10.0, 0.2) for n, gds in ((2, 10), (3, 30), (4, 50), (5, 67))],
    ("tm2br", (134, 0), 5.0, 5.0, 50.0, 2.0),
]


def rule_by_name(name):
    return next(rule for rule in rules.WIDE_RULES if rule.name == name)


def margin(path, name):
    layout, cell = rules.read_top_cell(path, None)
    return rules.wide_space_margin(layout, cell, rule_by_name(name))[0]


def pair(layer, width, space, run, neighbour):
    """A wide line twice the run long and a neighbour to its right over the given run."""
    return [(layer, 0, 0, width, 2 * run + 1),
            (layer, width + space, 1, width + space + neighbour, 1 + run)]


@pytest.mark.parametrize("name, layer, space, width, run, neighbour", RULES)
@pytest.mark.parametrize("offset", [-0.01, 0.01])
def test_wide_space_either_side_of_limit(tmp_path, name, layer, space, width, run, neighbour, offset):
    boxes = pair(layer, width + 0.01, space + offset, run + 0.01, neighbour)
    assert margin(write_gds(tmp_path / "space.gds", boxes), name) == pytest.approx(offset, abs=1e-6)


@pytest.mark.parametrize("name, layer, space, width, run, neighbour", RULES)
def test_wide_space_width_threshold(tmp_path, name, layer, space, width, run, neighbour):
    narrow = write_gds(tmp_path / "narrow.gds", pair(layer, width - 0.01, space - 0.01, run + 0.01, neighbour))
    wide = write_gds(tmp_path / "wide.gds", pair(layer, width + 0.01, space - 0.01, run + 0.01, neighbour))
    assert margin(narrow, name) is None
    assert margin(wide, name) == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("name, layer, space, width, run, neighbour", RULES)
def test_wide_space_run_threshold(tmp_path, name, layer, space, width, run, neighbour):
    short = write_gds(tmp_path / "short.gds", pair(layer, width + 0.01, space - 0.01, run - 0.01, neighbour))
    long = write_gds(tmp_path / "long.gds", pair(layer, width + 0.01, space - 0.01, run + 0.01, neighbour))
    assert margin(short, name) == pytest.approx(rules.MARGIN_WINDOW_UM)
    assert margin(long, name) == pytest.approx(-0.01, abs=1e-6)


@pytest.mark.parametrize("order", [1, -1])
def test_wide_space_takes_the_closer_neighbour(tmp_path, order):
    layer = (10, 0)
    left, right = (0.26, 0.29)[::order]
    neighbours = [(layer, -left - 0.2, 0, -left, 3), (layer, 0.5 + right, 0, 0.7 + right, 3)]
    boxes = [(layer, 0, 0, 0.5, 3)] + neighbours[::order]
    assert margin(write_gds(tmp_path / "two.gds", boxes), "m2e") == pytest.approx(0.02, abs=1e-6)


def test_wide_space_in_a_notch(tmp_path):
    layer = (50, 0)
    boxes = [(layer, 0, 0, 0.5, 3), (layer, 0.73, 0, 1.23, 3), (layer, 0, -0.5, 1.23, 0)]
    assert margin(write_gds(tmp_path / "notch.gds", boxes), "m4e") == pytest.approx(-0.01, abs=1e-6)


def test_wide_space_run_beside_the_wide_part_only(tmp_path):
    # a neighbour at 0.23 over 0.6 um, then at 0.30 over 2.4 um
    layer = (10, 0)
    boxes = [(layer, 0, 0, 0.5, 5), (layer, 0.73, 0, 0.93, 0.6), (layer, 0.8, 0.6, 1.0, 3)]
    assert margin(write_gds(tmp_path / "jog.gds", boxes), "m2e") == pytest.approx(0.06, abs=1e-6)


@pytest.mark.parametrize("metal1_margin, metal3_margin", [(0.05, -0.02), (-0.02, 0.05)])
def test_wide_space_takes_the_worse_layer(tmp_path, metal1_margin, metal3_margin):
    metal1 = pair((8, 0), 0.5, 0.22 + metal1_margin, 2.0, 0.16)
    metal3 = [(layer, x1, y1 + 20, x2, y2 + 20)
              for layer, x1, y1, x2, y2 in pair((30, 0), 0.5, 0.24 + metal3_margin, 2.0, 0.2)]
    drawn = metal1 + metal3 if metal1_margin > 0 else metal3 + metal1
    boxes = tie(-30, 0, -29, 1) + [(ACTIV, -28, 0, -27, 1)] + drawn
    result = run_rules(write_gds(tmp_path / "layers.gds", boxes))
    assert result.returncode == 0, result.stderr
    values = figures(result.stdout)
    assert values["wide_space_margin_m1e_um"] == pytest.approx(metal1_margin)
    assert values["wide_space_margin_m3e_um"] == pytest.approx(metal3_margin)
    assert values["wide_space_margin_um"] == pytest.approx(-0.02)
    assert "wide_space_margin_m2e_um" not in values


def test_wide_space_without_wide_lines(tmp_path):
    boxes = tie(-30, 0, -29, 1) + [(ACTIV, -28, 0, -27, 1)] + pair((10, 0), 0.3, 0.21, 5.0, 0.2)
    result = run_rules(write_gds(tmp_path / "thin.gds", boxes))
    assert result.returncode == 0, result.stderr
    assert figures(result.stdout) == {"lub_max_um": pytest.approx(2.0, abs=0.01),
                                      "wide_space_margin_um": rules.MARGIN_WINDOW_UM}


def test_wide_space_skips_inductor_on_topmetal2(tmp_path):
    boxes = pair((134, 0), 6.0, 4.0, 60.0, 2.0) + [(IND, -1, -1, 7, 122)]
    assert margin(write_gds(tmp_path / "inductor.gds", boxes), "tm2br") is None


# Inputs

def test_missing_gds_fails(tmp_path):
    result = run_rules(tmp_path / "absent.gds")
    assert result.returncode != 0
    assert "no GDS" in result.stderr


@pytest.mark.parametrize("damage", ["noise", "truncated"])
def test_garbled_gds_fails(tmp_path, damage):
    path = tmp_path / "garbled.gds"
    if damage == "noise":
        path.write_bytes(bytes(range(256)) * 8)
    else:
        good = write_gds(tmp_path / "good.gds", tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 3, 1)]).read_bytes()
        path.write_bytes(good[: len(good) // 2])
    result = run_rules(path)
    assert result.returncode != 0
    assert "can't read" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    path = write_gds(tmp_path / "cell.gds", tie(0, 0, 1, 1) + [(ACTIV, 2, 0, 3, 1)])
    assert run_rules(path, "--cell", "TOP").returncode == 0
    result = run_rules(path, "--cell", "golrin_core")
    assert result.returncode != 0
    assert "no cell golrin_core" in result.stderr


# limits

@pytest.mark.parametrize("gap, passes", [(9.0, True), (11.0, False)])
def test_tie_limit_fails_past_20_um(tmp_path, gap, passes):
    boxes = [(ACTIV, 0, 0, 10, 2), *tie(-gap - 1, 0, -gap, 2)]
    result = run_rules(write_gds(tmp_path / "lub.gds", boxes), "--max-tie-um", "20")
    assert (result.returncode == 0) == passes, result.stderr
    if not passes:
        assert "lub_max_um 21.000 is above 20" in result.stderr


@pytest.mark.parametrize("offset, passes", [(0.01, True), (-0.01, False)])
def test_margin_limit_fails_below_zero(tmp_path, offset, passes):
    boxes = [(ACTIV, 0, 0, 1, 1), *tie(2, 0, 3, 1),
             (rules.WIDE_RULES[0].layer, 0, 10, 20, 10.5),
             (rules.WIDE_RULES[0].layer, 0, 10.5 + 0.22 + offset, 20, 11)]
    result = run_rules(write_gds(tmp_path / "space.gds", boxes), "--min-margin-um", "0")
    assert (result.returncode == 0) == passes, result.stderr
    assert figures(result.stdout)["wide_space_margin_m1e_um"] == pytest.approx(offset, abs=0.001)
