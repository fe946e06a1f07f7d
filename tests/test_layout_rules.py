"""Tests of the latch-up and wide-metal spacing checks."""

import importlib.util
import re
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "layout" / "rules.py"

specification = importlib.util.spec_from_file_location("rules", SCRIPT)
rules = importlib.util.module_from_spec(specification)
specification.loader.exec_module(rules)

ACTIV = (1, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
TOPMETAL2 = (134, 0)

# layer, rule, line wider than, minimum space
NARROW_RULES = [
    (METAL1, "M1.e", 0.3, 0.22),
    (METAL2, "Mn.e", 0.39, 0.24),
    (METAL3, "Mn.e", 0.39, 0.24),
]
SIDES = ["left", "right", "below", "above"]


def draw(folder, rectangles, children=(), name="case.gds"):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("top")
    for (layer, datatype), corner, opposite in rectangles:
        top.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
    for index, (origin, child_rectangles) in enumerate(children):
        child = library.new_cell(f"child{index}")
        for (layer, datatype), corner, opposite in child_rectangles:
            child.add(gdstk.rectangle(corner, opposite, layer=layer, datatype=datatype))
        top.add(gdstk.Reference(child, origin))
    path = folder / name
    library.write_gds(str(path))
    return path


def lines(layer, side, wide, narrow, space, length, run=None):
    """A wide and a narrow line, the wide one on the given side of the narrow one."""
    run = length if run is None else run
    if side in ("left", "below"):
        wide_across, narrow_across = (0, wide), (wide + space, wide + space + narrow)
    else:
        wide_across, narrow_across = (narrow + space, narrow + space + wide), (0, narrow)
    shapes = [(wide_across, (0, length)), (narrow_across, (0, run))]

    rectangles = []
    for (across0, across1), (along0, along1) in shapes:
        if side in ("left", "right"):
            rectangles.append((layer, (across0, along0), (across1, along1)))
        else:
            rectangles.append((layer, (along0, across0), (along1, across1)))
    return rectangles


def counts(output):
    return {rule: int(number) for rule, number in re.findall(r"^(\S+): (\d+) violations?$", output, re.M)}


def run_check(capsys, path, *extra):
    status = rules.main([str(path), *extra])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, counts(captured.out), captured.out + captured.err


# Spaces beside a line wider than 0.3 um (Metal1) or 0.39 um (Metal2 to Metal5)

@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("layer, rule, width, space", NARROW_RULES)
def test_close_to_wide_line_fails(tmp_path, capsys, layer, rule, width, space, side):
    path = draw(tmp_path, lines(layer, side, 0.8, 0.2, space - 0.02, 5.0))
    status, found, _ = run_check(capsys, path)
    assert status == 1
    assert found[rule] == 1
    assert sum(found.values()) == 1


@pytest.mark.parametrize("side", SIDES)
@pytest.mark.parametrize("layer, rule, width, space", NARROW_RULES)
def test_rule_space_passes(tmp_path, capsys, layer, rule, width, space, side):
    path = draw(tmp_path, lines(layer, side, 0.8, 0.2, space, 5.0))
    status, found, output = run_check(capsys, path)
    assert status == 0
    assert found[rule] == 0
    assert output.rstrip().endswith("PASS")


@pytest.mark.parametrize("side", ["left", "above"])
@pytest.mark.parametrize("layer, rule, width, space", NARROW_RULES)
def test_line_of_exactly_threshold_width_passes(tmp_path, capsys, layer, rule, width, space, side):
    path = draw(tmp_path, lines(layer, side, width, 0.2, space - 0.04, 5.0))
    status, found, _ = run_check(capsys, path)
    assert status == 0
    assert found[rule] == 0


@pytest.mark.parametrize("run, expected", [(0.5, 0), (1.0, 0), (1.2, 1)])
@pytest.mark.parametrize("side", ["right", "below"])
def test_run_length(tmp_path, capsys, run, expected, side):
    path = draw(tmp_path, lines(METAL2, side, 0.8, 0.2, 0.2, 5.0, run=run))
    status, found, _ = run_check(capsys, path)
    assert status == expected
    assert found["Mn.e"] == expected


def test_violation_counted_once(tmp_path, capsys):
    path = draw(tmp_path, lines(METAL1, "right", 0.8, 0.16, 0.04, 5.0))
    status, found, _ = run_check(capsys, path)
    assert status == 1
    assert found["M1.e"] == 1


def test_wide_line_drawn_as_two_shapes(tmp_path, capsys):
    halves = [(METAL2, (0, 0), (0.2, 5)), (METAL2, (0.2, 0), (0.4, 5))]
    path = draw(tmp_path, halves + [(METAL2, (0.6, 0), (0.8, 5))])
    status, found, _ = run_check(capsys, path)
    assert status == 1
    assert found["Mn.e"] == 1


def test_frame_around_hole(tmp_path, capsys):
    frame = gdstk.boolean(gdstk.rectangle((0, 0), (10, 10)), gdstk.rectangle((2, 2), (8, 8)), "not")
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    top = library.new_cell("top")
    top.add(*gdstk.boolean(frame, [], "or", layer=METAL2[0], datatype=METAL2[1]))
    path = tmp_path / "frame.gds"
    library.write_gds(str(path))
    status, found, _ = run_check(capsys, path)
    assert status == 0

    top.add(gdstk.rectangle((2.1, 3), (2.3, 7), layer=METAL2[0], datatype=METAL2[1]))
    library.write_gds(str(path))
    status, found, output = run_check(capsys, path)
    assert status == 1
    assert found["Mn.e"] == 1
    assert "at (2.050, 5.000)" in output


def test_line_in_child_cell(tmp_path, capsys):
    child = [(METAL1, (0, 0), (0.2, 5))]
    path = draw(tmp_path, [(METAL1, (0, 0), (0.8, 5))], children=[((1.0, 0), child)])
    status, found, _ = run_check(capsys, path)
    assert status == 1
    assert found["M1.e"] == 1


# Spaces beside lines wider than 10 um over a run of more than 10 um

@pytest.mark.parametrize("layer, rule", [(METAL1, "M1.f"), (METAL4, "Mn.f")])
def test_ten_micron_lines(tmp_path, capsys, layer, rule):
    narrow_rule = "M1.e" if rule == "M1.f" else "Mn.e"
    path = draw(tmp_path, lines(layer, "left", 12, 12, 0.5, 20))
    status, found, _ = run_check(capsys, path)
    assert status == 1
    assert found[rule] == 1
    assert found[narrow_rule] == 0

    path = draw(tmp_path, lines(layer, "above", 12, 12, 0.6, 20))
    status, found, _ = run_check(capsys, path)
    assert status == 0

    path = draw(tmp_path, lines(layer, "right", 12, 12, 0.5, 20, run=10))
    status, found, _ = run_check(capsys, path)
    assert status == 0


# TopMetal2 beside a line wider than 5 um over a run of more than 50 um

@pytest.mark.parametrize("wide, space, run, expected", [
    (6, 4, 60, 1),
    (6, 5, 60, 0),
    (6, 4, 50, 0),
    (5, 4, 60, 0),
])
@pytest.mark.parametrize("side", ["left", "below"])
def test_topmetal2(tmp_path, capsys, wide, space, run, expected, side):
    path = draw(tmp_path, lines(TOPMETAL2, side, wide, 3, space, 60, run=run))
    status, found, _ = run_check(capsys, path)
    assert status == expected
    assert found["TM2.bR"] == expected


# Latch-up, N+ active in the PWell within 20 um of a substrate tie

def tie(x, y):
    return [(ACTIV, (x, y), (x + 1, y + 1)), (PSD, (x - 0.2, y - 0.2), (x + 1.2, y + 1.2))]


def test_nplus_near_tie_passes(tmp_path, capsys):
    path = draw(tmp_path, [(ACTIV, (0, 0), (2, 1))] + tie(0, 16))
    status, found, _ = run_check(capsys, path)
    assert status == 0
    assert found["LU.b"] == 0


def test_nplus_far_from_tie_fails(tmp_path, capsys):
    path = draw(tmp_path, [(ACTIV, (0, 0), (2, 1))] + tie(0, 25))
    status, found, _ = run_check(capsys, path)
    assert status == 1
    assert found["LU.b"] == 1


def test_far_end_of_long_nplus_fails(tmp_path, capsys):
    path = draw(tmp_path, [(ACTIV, (0, 0), (30, 1))] + tie(-2, 0))
    status, found, output = run_check(capsys, path)
    assert status == 1
    assert found["LU.b"] == 1
    assert "in (19.001, 0.000) to (30.000, 1.000)" in output


def test_tie_in_nwell_does_not_count(tmp_path, capsys):
    path = draw(tmp_path, [(ACTIV, (0, 0), (2, 1)), (NWELL, (-1, 4), (3, 8))] + tie(0, 5))
    status, found, _ = run_check(capsys, path)
    assert status == 1
    assert found["LU.b"] == 1


@pytest.mark.parametrize("cover", [NWELL, PWELL_BLOCK, NSD_BLOCK, PSD])
def test_active_that_is_not_nplus_in_pwell(tmp_path, capsys, cover):
    path = draw(tmp_path, [(ACTIV, (0, 0), (2, 1)), (cover, (-1, -1), (3, 2))])
    status, found, _ = run_check(capsys, path)
    assert status == 0
    assert found["LU.b"] == 0


# Inputs that cannot be checked

def test_missing_file(tmp_path, capsys):
    status, _, output = run_check(capsys, tmp_path / "absent.gds")
    assert status == 2
    assert "cannot read" in output


def test_unreadable_file(tmp_path, capsys):
    path = tmp_path / "junk.gds"
    path.write_bytes(b"not a stream file\n" * 20)
    status, _, output = run_check(capsys, path)
    assert status == 2
    assert "cannot read" in output


def test_library_without_cells(tmp_path, capsys):
    path = tmp_path / "empty.gds"
    gdstk.Library().write_gds(str(path))
    status, _, output = run_check(capsys, path)
    assert status == 2
    assert "no top cell" in output


def test_unknown_top_cell(tmp_path, capsys):
    path = draw(tmp_path, lines(METAL1, "left", 0.8, 0.2, 0.3, 5))
    status, _, output = run_check(capsys, path, "nokit")
    assert status == 2
    assert "no cell named nokit" in output


def test_two_top_cells_without_a_name(tmp_path, capsys):
    library = gdstk.Library(unit=1e-6, precision=1e-9)
    for name in ("first", "second"):
        library.new_cell(name).add(gdstk.rectangle((0, 0), (1, 1), layer=METAL1[0]))
    path = tmp_path / "two.gds"
    library.write_gds(str(path))
    status, _, output = run_check(capsys, path)
    assert status == 2
    assert "several top cells" in output

    status, _, _ = run_check(capsys, path, "second")
    assert status == 0


def test_cell_without_checked_layers(tmp_path, capsys):
    path = draw(tmp_path, [((5, 0), (0, 0), (1, 1))])
    status, _, output = run_check(capsys, path)
    assert status == 2
    assert "no Activ or metal shapes" in output


# Command line

def test_command_line_exit_codes(tmp_path):
    failing = draw(tmp_path, lines(METAL1, "left", 0.8, 0.2, 0.2, 5), name="failing.gds")
    passing = draw(tmp_path, lines(METAL1, "left", 0.8, 0.2, 0.3, 5), name="passing.gds")
    for path, expected in [(failing, 1), (passing, 0), (tmp_path / "absent.gds", 2)]:
        result = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
        print(result.stdout + result.stderr)
        assert result.returncode == expected
