import json
import math
import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).parent.parent
RULES = ROOT / "layout" / "rules.py"
WRITER = Path(__file__).parent / "cases" / "write_gds.py"
GRID_UM = 0.005

ACTIVE = (1, 0)
CONTACT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_LABEL = (8, 25)
P_IMPLANT = (14, 0)
N_WELL = (31, 0)
METALS = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "Metal5": (67, 0),
          "TopMetal2": (134, 0)}


# LAYOUT PIECES
def box(layer, left, bottom, right, top):
    return [*layer, left, bottom, right, top]


def tie(left, bottom, size=1.0, contacted=True):
    # The Metal1 patch stays narrower than 0.3 um, so it is no wide line.
    boxes = [box(ACTIVE, left, bottom, left + size, bottom + size), box(P_IMPLANT, left, bottom, left + size, bottom + size)]
    if contacted:
        x, y = left + size / 2, bottom + size / 2
        boxes += [box(CONTACT, x - 0.08, y - 0.08, x + 0.08, y + 0.08), box(METAL1, x - 0.13, y - 0.13, x + 0.13, y + 0.13)]
    return boxes


def n_plus(left, bottom, right, top):
    return [box(ACTIVE, left, bottom, right, top)]


def gds(tmp_path, boxes, children=(), labels=(), name="case"):
    path = tmp_path / f"{name}.gds"
    case = {"name": name, "boxes": boxes, "children": list(children), "labels": list(labels)}
    python = klayout_python()
    done = subprocess.run([python, str(WRITER), str(path)], input=json.dumps(case), capture_output=True, text=True,
                          timeout=120)
    assert done.returncode == 0, done.stdout + done.stderr
    return path


# RUNNING
def klayout_python():
    python = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python")
    if not Path(python).exists():
        pytest.fail(f"{python} is missing, so the rule measurements cannot run")
    return python


def run(*paths):
    return subprocess.run([klayout_python(), str(RULES), *map(str, paths)], capture_output=True, text=True, timeout=120)


def measure(path):
    done = run(path)
    assert done.returncode == 0, done.stdout + done.stderr
    rows = {}
    for line in done.stdout.splitlines():
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8 or cells[0] in ("Cell", "---"):
            continue
        rows[cells[1]] = {"figure": cells[4], "result": cells[6], "place": cells[7]}
    assert len(rows) == 12, done.stdout
    return rows, done.stdout


def figure(row):
    value, unit = row["figure"].split()
    assert unit == "um"
    return float(value)


def place(row):
    return tuple(float(part) for part in row["place"].split(","))


# LU.B
def test_latchup_distance_is_euclidean_and_ignores_wells(tmp_path):
    # The tie sits in a subcell at (2, 1), so its nearest corner to the N+ area is (3, 2).
    tie_cell = {"name": "tie", "at": [2.0, 1.0], "boxes": tie(0.0, 0.0)}
    boxes = n_plus(7.0, 6.0, 10.0, 10.0)
    # A contacted P+ area inside NWell is no substrate tie
    boxes += [box(N_WELL, 9.0, 11.0, 13.0, 14.0)] + tie(10.5, 11.5)
    # An uncontacted P+ area is no substrate tie
    boxes += tie(11.0, 7.0, contacted=False)
    # N+ inside NWell is a well tap, not an N+ area outside a well
    boxes += [box(N_WELL, 40.0, 0.0, 44.0, 4.0)] + n_plus(41.0, 1.0, 43.0, 3.0)
    rows, _ = measure(gds(tmp_path, boxes, children=[tie_cell]))

    row = rows["LU.b"]
    assert figure(row) == pytest.approx(math.hypot(7.0, 8.0), abs=GRID_UM)
    assert row["result"] == "passes"
    assert place(row) == pytest.approx((10.0, 10.0), abs=2 * GRID_UM)


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("far_side", [-1, 1])
def test_latchup_picks_the_farther_area(tmp_path, far_side, far_first):
    near, far = 6.0, 9.0
    boxes = tie(-0.5, -0.5)
    areas = [(-far_side, near), (far_side, far)]
    for side, distance in reversed(areas) if far_first else areas:
        inner, outer = side * 4.5, side * (distance + 0.5)
        boxes += n_plus(min(inner, outer), -0.5, max(inner, outer), 0.5)
    rows, _ = measure(gds(tmp_path, boxes))

    row = rows["LU.b"]
    assert figure(row) == pytest.approx(far, abs=GRID_UM)
    assert place(row)[0] == pytest.approx(far_side * (far + 0.5), abs=2 * GRID_UM)


def test_latchup_over_limit_is_printed_as_failing(tmp_path):
    rows, output = measure(gds(tmp_path, tie(0.0, 0.0) + n_plus(21.0, 0.0, 26.0, 1.0)))
    assert figure(rows["LU.b"]) == pytest.approx(25.0, abs=GRID_UM)
    assert rows["LU.b"]["result"] == "fails"
    assert "fail it" in output and " 1 fail" in output


# WIDE-METAL SPACING
def wide_line_with_neighbour(layer, y, width, space, run=5.0, neighbour=0.2):
    return [box(layer, 0.0, y, run, y + width), box(layer, 0.0, y + width + space, run, y + width + space + neighbour)]


def test_space_on_each_layer_and_class(tmp_path):
    # Each layer gets its own space, so a layer read as another shows a wrong figure.
    spaces = {"Metal1": 0.25, "Metal2": 0.31, "Metal3": 0.37, "Metal4": 0.43, "Metal5": 0.49}
    boxes = tie(-5.0, -5.0)
    # Metal1 lines from 0.3 to 0.39 um wide are wide, those on Metal2 to 5 are not.
    for name, space in spaces.items():
        boxes += wide_line_with_neighbour(METALS[name], 0.0, 0.35 if name == "Metal1" else 0.4, space)
    boxes += wide_line_with_neighbour(METALS["Metal1"], 10.0, 12.0, 0.8, run=12.0)
    boxes += wide_line_with_neighbour(METALS["Metal2"], 10.0, 12.0, 0.9, run=12.0)
    boxes += wide_line_with_neighbour(METALS["TopMetal2"], 30.0, 6.0, 7.0, run=60.0, neighbour=2.0)
    rows, _ = measure(gds(tmp_path, boxes))

    for number, name in enumerate(spaces, start=1):
        assert figure(rows[f"M{number}.e"]) == pytest.approx(spaces[name], abs=GRID_UM), name
        assert rows[f"M{number}.e"]["result"] == "passes"
    assert figure(rows["M1.f"]) == pytest.approx(0.8, abs=GRID_UM)
    assert figure(rows["M2.f"]) == pytest.approx(0.9, abs=GRID_UM)
    assert figure(rows["TM2.bR"]) == pytest.approx(7.0, abs=GRID_UM)
    assert [rows[rule]["result"] for rule in ["M1.f", "M2.f", "TM2.bR"]] == ["passes"] * 3
    assert place(rows["M3.e"]) == pytest.approx((2.5, 0.4 + 0.37 / 2), abs=2 * GRID_UM)
    for rule in ["M3.f", "M4.f", "M5.f"]:
        assert rows[rule]["figure"] == "no wide line"
        assert rows[rule]["result"] == "no such line"


def test_lines_at_the_width_and_run_thresholds_are_not_wide(tmp_path):
    boxes = tie(-5.0, -5.0)
    # Exactly 0.3 um wide on Metal1 and 0.39 um on Metal2, at less than the limit
    boxes += wide_line_with_neighbour(METALS["Metal1"], 0.0, 0.3, 0.19)
    boxes += wide_line_with_neighbour(METALS["Metal2"], 0.0, 0.39, 0.21)
    # Wide, but the parallel run is exactly 1 um
    boxes += wide_line_with_neighbour(METALS["Metal1"], 5.0, 0.5, 0.2, run=1.0)
    # Wide, with a run above 1 um, and counted
    boxes += wide_line_with_neighbour(METALS["Metal1"], 10.0, 0.5, 0.6, run=1.1)
    # The same for the wide class on Metal4 and Metal5, and for TopMetal2
    boxes += wide_line_with_neighbour(METALS["Metal4"], 0.0, 10.0, 0.3, run=20.0)
    boxes += [box(METALS["Metal5"], 0.0, 0.0, 14.0, 12.0), box(METALS["Metal5"], 0.0, 12.5, 10.0, 12.7)]
    boxes += wide_line_with_neighbour(METALS["TopMetal2"], 0.0, 5.0, 3.0, run=60.0)
    boxes += [[*part[:2], part[2] + 100.0, part[3], part[4] + 100.0, part[5]]
              for part in wide_line_with_neighbour(METALS["TopMetal2"], 0.0, 6.0, 4.0, run=50.0)]
    # Pins and labels on other datatypes are no metal
    boxes += [box(METAL1_PIN, 0.0, 10.62, 1.1, 10.8)]
    labels = [[*METAL1_LABEL, 0.5, 10.7, "out"]]
    rows, _ = measure(gds(tmp_path, boxes, labels=labels))

    assert figure(rows["M1.e"]) == pytest.approx(0.6, abs=GRID_UM)
    assert rows["M2.e"]["figure"] == "no wide line"
    assert rows["M3.e"]["figure"] == "no Metal3"
    assert figure(rows["M4.e"]) == pytest.approx(0.3, abs=GRID_UM)
    assert rows["M4.f"]["figure"] == "no wide line"
    assert figure(rows["M5.e"]) == pytest.approx(0.5, abs=GRID_UM)
    assert rows["M5.f"]["figure"] == "no neighbour"
    assert rows["TM2.bR"]["figure"] == "no neighbour"


@pytest.mark.parametrize("far_first", [False, True])
@pytest.mark.parametrize("near_side", [-1, 1])
def test_space_picks_the_nearer_wide_neighbour(tmp_path, near_side, far_first):
    # Both neighbours are wide lines themselves, whose own edges face the gap.
    near, far, width = 0.3, 0.5, 0.5
    boxes = tie(-5.0, -5.0) + [box(METAL1, 0.0, 0.0, 5.0, width)]
    gaps = [(near_side, near), (-near_side, far)]
    for side, space in reversed(gaps) if far_first else gaps:
        bottom = width + space if side > 0 else -space - width
        boxes.append(box(METAL1, 0.0, bottom, 5.0, bottom + width))
    rows, _ = measure(gds(tmp_path, boxes))

    row = rows["M1.e"]
    assert figure(row) == pytest.approx(near, abs=GRID_UM)
    expected_y = width + near / 2 if near_side > 0 else -near / 2
    assert place(row)[1] == pytest.approx(expected_y, abs=2 * GRID_UM)


def test_notch_in_one_polygon_counts(tmp_path):
    # A U of 0.5 um arms around a 0.4 um slot, drawn as one polygon after merging
    boxes = tie(-5.0, -5.0)
    boxes += [box(METAL1, 0.0, 0.0, 1.4, 0.5), box(METAL1, 0.0, 0.5, 0.5, 5.0), box(METAL1, 0.9, 0.5, 1.4, 5.0)]
    rows, _ = measure(gds(tmp_path, boxes))
    assert figure(rows["M1.e"]) == pytest.approx(0.4, abs=GRID_UM)


def test_space_under_limit_is_printed_as_failing(tmp_path):
    boxes = tie(-5.0, -5.0)
    spaces = {"M1.e": 0.23, "M2.e": 0.23, "M3.e": 0.24, "M4.e": 0.2}
    for rule, space in spaces.items():
        boxes += wide_line_with_neighbour(METALS[f"Metal{rule[1]}"], 0.0, 0.5, space)
    rows, output = measure(gds(tmp_path, boxes))

    assert [figure(rows[rule]) for rule in spaces] == pytest.approx(list(spaces.values()), abs=GRID_UM)
    assert [rows[rule]["result"] for rule in spaces] == ["passes", "fails", "passes", "fails"]
    assert "2 figures pass their limit and 2 fail it" in output
    assert rows["LU.b"]["figure"] == "no N+ area"


def test_lone_wide_line_has_no_space(tmp_path):
    rows, _ = measure(gds(tmp_path, tie(-5.0, -5.0) + [box(METAL1, 0.0, 0.0, 5.0, 0.5)]))
    assert rows["M1.e"]["figure"] == "no neighbour"
    assert rows["M1.e"]["result"] == "no such space"


# FAILURES
def failure(*paths):
    done = run(*paths)
    assert done.returncode != 0
    assert done.stderr.startswith("rules.py: ")
    return done.stderr


def test_missing_gds_fails(tmp_path):
    good = gds(tmp_path, tie(0.0, 0.0) + n_plus(3.0, 0.0, 4.0, 1.0))
    assert "no such GDS file" in failure(good, tmp_path / "absent.gds")


def test_garbled_gds_fails(tmp_path):
    path = gds(tmp_path, tie(0.0, 0.0) + n_plus(3.0, 0.0, 4.0, 1.0))
    whole = path.read_bytes()
    path.write_bytes(whole[:len(whole) // 2])
    assert "unreadable GDS" in failure(path)
    path.write_bytes(b"not a layout\n" * 40)
    assert "not a GDS stream" in failure(path)


def test_missing_active_fails(tmp_path):
    assert "no Activ (1/0)" in failure(gds(tmp_path, [box(METAL1, 0.0, 0.0, 5.0, 0.5)]))


def test_n_plus_without_tie_fails(tmp_path):
    boxes = n_plus(0.0, 0.0, 2.0, 1.0) + tie(5.0, 0.0, contacted=False) + [box(METAL1, 0.0, 3.0, 2.0, 3.2)]
    assert "no substrate tie" in failure(gds(tmp_path, boxes))
