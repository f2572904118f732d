import functools
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
RULES = ROOT / "layout" / "rules.py"
DRAW = ROOT / "tests" / "draw.py"
GARBLED = ROOT / "tests" / "cases" / "garbled_layout.txt"

ACTIV = (1, 0)
PSD = (14, 0)
NWELL = (31, 0)
NBULAY = (32, 0)
PWELL_BLOCK = (46, 21)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal5": (67, 0), "TopMetal2": (134, 0)}

# A tie with N+ beside it and a Metal1 square, far from the shapes under test,
# so that every layout has the layers that both rules need.
BACKGROUND = [
    (ACTIV, (-1000, -1000, -999, -999)),
    (PSD, (-1000, -1000, -999, -999)),
    (ACTIV, (-998, -1000, -997, -999)),
    (METAL["Metal1"], (-1000, -990, -999, -989)),
]


@functools.cache
def klayout_python():
    # Fall back on the EDA tools' Python when this one lacks klayout.
    # A missing interpreter fails the tests instead of skipping them.
    try:
        import klayout.db  # noqa: F401
        return sys.executable
    except ImportError:
        path = os.environ.get("PYTHON_EXE") or "/opt/eda/bin/python3"
    if not (os.path.isfile(path) and os.access(path, os.X_OK)):
        pytest.fail(f"no Python with klayout: {path} is missing")
    return path


def draw(tmp_path, shapes, background=True, cell="top"):
    path = tmp_path / "layout.gds"
    rows = [[*layer, *box] for layer, box in (BACKGROUND if background else []) + shapes]
    subprocess.run([klayout_python(), str(DRAW), str(path), cell],
                   input=json.dumps(rows), text=True, check=True, timeout=60)
    return path


def judge(path, *options):
    result = subprocess.run([klayout_python(), str(RULES), str(path), *options],
                            capture_output=True, text=True, timeout=300)
    figures = {}
    for line in result.stdout.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures[name] = float(value)
    return result, figures


def tie(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left, bottom, right, top))]


def nplus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


# LU.b

@pytest.mark.parametrize("far, violations", [(19, 0), (21, 1)])
def test_nplus_within_reach_of_a_tie(tmp_path, far, violations):
    result, figures = judge(draw(tmp_path, tie(-1, 0, 0, 1) + nplus(far - 1, 0, far, 1)))
    assert result.returncode == (1 if violations else 0), result.stdout + result.stderr
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(far, abs=0.005)


def test_far_end_of_a_strip_breaks_the_rule(tmp_path):
    # The kit's deck passes this strip, since its near end touches the tie's reach.
    result, figures = judge(draw(tmp_path, tie(-1, 0, 0, 1) + nplus(1, 0, 25, 1)))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1
    assert figures["lu_b_worst_um"] == pytest.approx(25, abs=0.005)
    assert "at (22.500, 0.500) um" in result.stdout


@pytest.mark.parametrize("corner, violations", [(14, 0), (15, 1)])
def test_distance_is_euclidean(tmp_path, corner, violations):
    result, figures = judge(draw(tmp_path, tie(-1, -1, 0, 0) + nplus(corner - 1, corner - 1, corner, corner)))
    assert figures["lu_b_violations"] == violations
    assert figures["lu_b_worst_um"] == pytest.approx(corner * 2 ** 0.5, abs=0.005)


@pytest.mark.parametrize("well, violations", [(NWELL, 0), (PWELL_BLOCK, 0), (NBULAY, 1)])
def test_well_over_the_nplus(tmp_path, well, violations):
    shapes = tie(-1, 0, 0, 1) + nplus(20, 0, 25, 1) + [(well, (19, -1, 26, 2))]
    result, figures = judge(draw(tmp_path, shapes))
    assert figures["lu_b_violations"] == violations
    assert result.returncode == (1 if violations else 0)


def test_pplus_in_a_well_is_no_tie(tmp_path):
    shapes = tie(-1, 0, 0, 1) + [(NWELL, (-2, -1, 1, 2))] + nplus(18, 0, 19, 1)
    result, figures = judge(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert figures["lu_b_violations"] == 1


def test_nplus_without_any_tie_fails(tmp_path):
    shapes = nplus(0, 0, 1, 1) + [(METAL["Metal1"], (0, 0, 1, 1))]
    result, figures = judge(draw(tmp_path, shapes, background=False))
    assert result.returncode == 1
    assert figures["lu_b_worst_um"] == float("inf")


# Wide-line spacing

PLACES = {
    "wide left": lambda across, along: (across[0], along[0], across[1], along[1]),
    "wide right": lambda across, along: (-across[1], along[0], -across[0], along[1]),
    "wide below": lambda across, along: (along[0], across[0], along[1], across[1]),
    "wide above": lambda across, along: (along[0], -across[1], along[1], -across[0]),
}


def beside(layer, width, space, run, narrow=0.2):
    """A wide line and a narrow one beside it over the run, in each of the four places, 200 um apart."""
    shapes = []
    for number, place in enumerate(PLACES.values()):
        shift = 200 * number
        for across, along in [((0, width), (-2, run + 2)), ((width + space, width + space + narrow), (0, run))]:
            left, bottom, right, top = place(across, along)
            shapes.append((METAL[layer], (left + shift, bottom, right + shift, top)))
    return shapes


@pytest.mark.parametrize("layer, width, space, run, narrow, violations", [
    ("Metal1", 0.31, 0.22, 2, 0.2, 0),
    ("Metal1", 0.31, 0.21, 2, 0.2, 4),
    ("Metal1", 0.29, 0.21, 2, 0.2, 0),
    ("Metal1", 0.31, 0.21, 1.1, 0.2, 4),
    ("Metal1", 0.31, 0.21, 0.9, 0.2, 0),
    ("Metal2", 0.40, 0.24, 2, 0.2, 0),
    ("Metal2", 0.40, 0.23, 2, 0.2, 4),
    ("Metal2", 0.38, 0.23, 2, 0.2, 0),
    ("Metal5", 0.40, 0.23, 1.1, 0.2, 4),
    ("Metal5", 0.40, 0.23, 0.9, 0.2, 0),
    ("Metal1", 10.1, 0.60, 10.1, 0.2, 0),
    ("Metal1", 10.1, 0.59, 10.1, 0.2, 4),
    ("Metal1", 9.9, 0.59, 10.1, 0.2, 0),
    ("Metal1", 10.1, 0.59, 9.9, 0.2, 0),
    ("Metal3", 10.1, 0.59, 10.1, 0.2, 4),
    ("Metal3", 10.1, 0.60, 10.1, 0.2, 0),
    ("TopMetal2", 5.1, 5.0, 51, 2, 0),
    ("TopMetal2", 5.1, 4.9, 51, 2, 4),
    ("TopMetal2", 4.9, 4.9, 51, 2, 0),
    ("TopMetal2", 5.1, 4.9, 49, 2, 0),
])
def test_space_beside_a_wide_line(tmp_path, layer, width, space, run, narrow, violations):
    result, figures = judge(draw(tmp_path, beside(layer, width, space, run, narrow)))
    assert figures["wide_space_violations"] == violations, result.stdout
    assert result.returncode == (1 if violations else 0)


def test_violation_names_rule_space_run_and_place(tmp_path):
    result, _ = judge(draw(tmp_path, beside("Metal1", 0.31, 0.21, 2)))
    assert "M1.e 0.210 um over 2.000 um at (0.415, 1.000) um" in result.stdout


def test_run_continues_across_a_jog(tmp_path):
    # The kit's deck passes this pair, since each piece of the run is 0.8 um.
    shapes = [
        (METAL["Metal1"], (0, -2, 0.31, 1)),
        (METAL["Metal1"], (0, 1, 0.315, 4)),
        (METAL["Metal1"], (0.52, 0.2, 0.72, 1.8)),
    ]
    result, figures = judge(draw(tmp_path, shapes))
    assert result.returncode == 1
    assert figures["wide_space_violations"] == 1


def test_separate_short_neighbours_are_separate_runs(tmp_path):
    shapes = [
        (METAL["Metal1"], (0, -2, 0.31, 4)),
        (METAL["Metal1"], (0.52, 0, 0.72, 0.6)),
        (METAL["Metal1"], (0.52, 0.9, 0.72, 1.5)),
    ]
    result, figures = judge(draw(tmp_path, shapes))
    assert result.returncode == 0
    assert figures["wide_space_violations"] == 0


def test_notch_in_one_wide_line(tmp_path):
    shapes = [
        (METAL["Metal1"], (0, 0, 0.31, 3)),
        (METAL["Metal1"], (0.52, 0, 0.83, 3)),
        (METAL["Metal1"], (0, -1, 0.83, 0)),
    ]
    result, figures = judge(draw(tmp_path, shapes))
    assert figures["wide_space_violations"] == 1


# Layouts that cannot be judged

def test_missing_file_fails(tmp_path):
    result, _ = judge(tmp_path / "refcore.gds")
    assert result.returncode == 2
    assert "no such file" in result.stderr


def test_garbled_file_fails():
    result, _ = judge(GARBLED)
    assert result.returncode == 2
    assert "cannot be read" in result.stderr


def test_missing_top_cell_fails(tmp_path):
    result, _ = judge(draw(tmp_path, []), "--top", "refcore")
    assert result.returncode == 2
    assert "no cell named refcore" in result.stderr


def test_named_top_cell_is_measured(tmp_path):
    result, figures = judge(draw(tmp_path, [], cell="refcore"), "--top", "refcore")
    assert result.returncode == 0
    assert figures == {"lu_b_violations": 0, "lu_b_worst_um": 2, "wide_space_violations": 0}


def test_empty_layout_fails(tmp_path):
    result, _ = judge(draw(tmp_path, [], background=False))
    assert result.returncode == 2


def test_layout_without_activ_fails(tmp_path):
    result, _ = judge(draw(tmp_path, [(METAL["Metal1"], (0, 0, 1, 1))], background=False))
    assert result.returncode == 2
    assert "LU.b cannot be judged" in result.stderr


def test_layout_without_metal_fails(tmp_path):
    result, _ = judge(draw(tmp_path, tie(-1, 0, 0, 1) + nplus(1, 0, 2, 1), background=False))
    assert result.returncode == 2
    assert "wide-line spacing cannot be judged" in result.stderr
