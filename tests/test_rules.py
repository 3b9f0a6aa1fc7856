import subprocess
import sys

import klayout.db as db
import pytest

from layout import rules

# layer numbers of the kit's sg13g2.lyp, written out to catch a wrong number in the module
ACTIV = (1, 0)
GATPOLY = (5, 0)
NSD_BLOCK = (7, 21)
METAL1 = (8, 0)
PSD = (14, 0)
IND = (27, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)
METALS_2_TO_5 = [(10, 0), (30, 0), (50, 0), (67, 0)]


def new_layout():
    layout = db.Layout()
    layout.dbu = 0.001
    return layout, layout.create_cell("case")


def box(layout, cell, layer, left, bottom, right, top):
    cell.shapes(layout.layer(*layer)).insert(db.DBox(left, bottom, right, top))


def reread(tmp_path, layout, name="case.gds"):
    path = tmp_path / name
    layout.write(str(path))
    return rules.load(path)


def run(argv, capsys):
    status = rules.main(argv)
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# latch-up: an nMOS-like N+ area and a tie at a given space to its right

def nmos_with_tie(space, tie_block=False):
    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 2, 1)
    box(layout, cell, GATPOLY, 0.8, -0.3, 1.2, 1.3)
    tie = 2 + space
    box(layout, cell, ACTIV, tie, 0, tie + 0.5, 1)
    box(layout, cell, PSD, tie - 0.07, -0.07, tie + 0.57, 1.07)
    if tie_block:
        box(layout, cell, PWELL_BLOCK, tie - 1, -1, tie + 1.5, 2)
    return layout, cell


# the far end of the 2 um N+ area lies 2 um beyond the space
@pytest.mark.parametrize("space, expected", [(15, 0), (18, 0), (18.1, 1), (25, 1)])
def test_a_tie_reaches_20_um(tmp_path, space, expected):
    layout, cell = reread(tmp_path, nmos_with_tie(space)[0])
    assert len(rules.lub_violations(layout, cell)) == expected


def test_a_tie_under_pwell_block_is_no_tie(tmp_path):
    layout, cell = reread(tmp_path, nmos_with_tie(15, tie_block=True)[0])
    assert len(rules.lub_violations(layout, cell)) == 1


def test_nplus_in_nwell_needs_no_tie(tmp_path):
    layout, cell = new_layout()
    box(layout, cell, NWELL, -1, -1, 4, 3)
    box(layout, cell, ACTIV, 0, 0, 3, 2)
    layout, cell = reread(tmp_path, layout)
    assert rules.lub_violations(layout, cell) == []


def test_activ_under_nsd_block_is_no_nplus(tmp_path):
    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 2, 1)
    box(layout, cell, NSD_BLOCK, -0.1, -0.1, 2.1, 1.1)
    layout, cell = reread(tmp_path, layout)
    assert rules.lub_violations(layout, cell) == []


def test_the_far_part_of_a_long_nplus_strip_is_flagged(tmp_path):
    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 0.5, 1)
    box(layout, cell, PSD, -0.07, -0.07, 0.57, 1.07)
    box(layout, cell, ACTIV, 1, 0, 31, 1)
    layout, cell = reread(tmp_path, layout)
    found = rules.lub_violations(layout, cell)
    assert len(found) == 1
    rule, place = found[0]
    assert rule == "LU.b"
    assert place.left == pytest.approx(20.5, abs=0.01) and place.right == pytest.approx(31)


# wide metal: a line of the given width, and above it a 0.2 um neighbour over the given run

def wide_pair(layer, width, space, run, neighbour=0.2, marker=None):
    layout, cell = new_layout()
    box(layout, cell, layer, 0, 0, run + 4, width)
    box(layout, cell, layer, 2, width + space, 2 + run, width + space + neighbour)
    if marker:
        box(layout, cell, marker, -1, -1, run + 5, width + 1)
    return layout


def wide_count(tmp_path, layout):
    layout, cell = reread(tmp_path, layout)
    return len(rules.wide_space_violations(layout, cell))


@pytest.mark.parametrize("width, space, run, expected", [
    (0.5, 0.215, 5, 1),
    (0.5, 0.22, 5, 0),
    (0.5, 0.2, 1.0, 0),
    (0.5, 0.2, 1.01, 1),
    (0.3, 0.19, 5, 0),
    (0.31, 0.19, 5, 1),
    (10.5, 0.55, 10.0, 0),
    (10.5, 0.55, 10.05, 1),
    (10.5, 0.6, 20, 0),
    (10.0, 0.55, 20, 0),
])
def test_metal1(tmp_path, width, space, run, expected):
    assert wide_count(tmp_path, wide_pair(METAL1, width, space, run)) == expected


@pytest.mark.parametrize("layer", METALS_2_TO_5)
@pytest.mark.parametrize("width, space, run, expected", [
    (0.5, 0.235, 5, 1),
    (0.5, 0.24, 5, 0),
    (0.5, 0.22, 1.0, 0),
    (0.5, 0.22, 1.01, 1),
    (0.39, 0.22, 5, 0),
    (0.4, 0.22, 5, 1),
    (10.5, 0.55, 10.0, 0),
    (10.5, 0.55, 10.05, 1),
    (10.5, 0.6, 20, 0),
    (10.0, 0.55, 20, 0),
])
def test_metal2_to_5(tmp_path, layer, width, space, run, expected):
    assert wide_count(tmp_path, wide_pair(layer, width, space, run)) == expected


@pytest.mark.parametrize("width, space, run, expected", [
    (6, 4.9, 60, 1),
    (6, 5.0, 60, 0),
    (6, 4.0, 50.0, 0),
    (6, 4.0, 50.1, 1),
    (5.0, 2.0, 60, 0),
    (5.1, 2.0, 60, 1),
])
def test_topmetal2(tmp_path, width, space, run, expected):
    assert wide_count(tmp_path, wide_pair(TOPMETAL2, width, space, run, neighbour=2)) == expected


def test_an_inductor_is_no_wide_topmetal2_line(tmp_path):
    layout = wide_pair(TOPMETAL2, 6, 4.0, 60, neighbour=2, marker=IND)
    assert wide_count(tmp_path, layout) == 0


def test_the_layers_are_not_mixed(tmp_path):
    layout, cell = new_layout()
    box(layout, cell, METAL1, 0, 0, 9, 0.5)
    box(layout, cell, METALS_2_TO_5[0], 0, 0.73, 9, 0.93)
    box(layout, cell, TOPMETAL1, 0, 0, 70, 6)
    box(layout, cell, TOPMETAL1, 0, 9, 70, 11)
    assert wide_count(tmp_path, layout) == 0


# command line

def test_counts_totals_and_markers(tmp_path, capsys):
    near = nmos_with_tie(15)[0]
    far = nmos_with_tie(25)[0]
    for layout in (near, far):
        box(layout, layout.top_cell(), METAL1, 0, 3, 6, 3.5)
        box(layout, layout.top_cell(), METAL1, 0, 3.7, 6, 3.9)
    near.rename_cell(near.top_cell().cell_index(), "near")
    far.rename_cell(far.top_cell().cell_index(), "far")
    near.write(str(tmp_path / "near.gds"))
    far.write(str(tmp_path / "far.gds"))

    status, out, err = run([str(tmp_path / "near.gds"), str(tmp_path / "far.gds"),
                            "--markers", str(tmp_path / "markers")], capsys)
    assert status == 0, err
    assert out.splitlines() == [
        "near.lub_violations = 0",
        "near.wide_space_violations = 1",
        "far.lub_violations = 1",
        "far.wide_space_violations = 1",
        "lub_violations = 1",
        "wide_space_violations = 2",
    ]
    far_markers = (tmp_path / "markers" / "far.txt").read_text().splitlines()
    assert "LU.b 0.000 0.000 2.000 1.000" in far_markers
    assert "M1.e 0.000 3.500 6.000 3.700" in far_markers


def test_strict_fails_on_a_violation_only(tmp_path, capsys):
    for name, space in (("near", 15), ("far", 25)):
        layout, cell = nmos_with_tie(space)
        box(layout, cell, METAL1, 0, 0, 5, 0.5)
        layout.write(str(tmp_path / f"{name}.gds"))
    clean = [str(tmp_path / "near.gds"), "--markers", str(tmp_path / "markers"), "--strict"]
    assert run(clean, capsys)[0] == 0
    status, out, _ = run([str(tmp_path / "far.gds"), "--markers", str(tmp_path / "markers"), "--strict"], capsys)
    assert status == 2 and "lub_violations = 1" in out.splitlines()


def test_a_missing_file_fails(tmp_path, capsys):
    status, out, err = run([str(tmp_path / "absent.gds"), "--markers", str(tmp_path)], capsys)
    assert status != 0 and "= 0" not in out and "absent.gds" in err


def test_a_garbled_file_fails(tmp_path):
    (tmp_path / "garbled.gds").write_text("not a stream\n")
    result = subprocess.run([sys.executable, "-m", "layout.rules", str(tmp_path / "garbled.gds"),
                             "--markers", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0 and "violations" not in result.stdout


def test_a_truncated_file_fails(tmp_path, capsys):
    path = tmp_path / "case.gds"
    nmos_with_tie(15)[0].write(str(path))
    path.write_bytes(path.read_bytes()[:120])
    status, out, err = run([str(path), "--markers", str(tmp_path)], capsys)
    assert status != 0 and "violations" not in out


def test_a_file_without_top_cell_fails(tmp_path, capsys):
    db.Layout().write(str(tmp_path / "empty.gds"))
    status, out, err = run([str(tmp_path / "empty.gds"), "--markers", str(tmp_path)], capsys)
    assert status != 0 and "violations" not in out and "top cells" in err


def test_a_file_with_two_top_cells_fails(tmp_path, capsys):
    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 2, 1)
    box(layout, cell, METAL1, 0, 0, 5, 0.5)
    layout.create_cell("other")
    layout.write(str(tmp_path / "two.gds"))
    status, out, err = run([str(tmp_path / "two.gds"), "--markers", str(tmp_path)], capsys)
    assert status != 0 and "violations" not in out and "2 top cells" in err


def test_a_rule_without_its_layers_fails(tmp_path, capsys):
    layout, cell = new_layout()
    box(layout, cell, METAL1, 0, 0, 5, 0.5)
    layout.write(str(tmp_path / "metal.gds"))
    status, out, err = run([str(tmp_path / "metal.gds"), "--markers", str(tmp_path)], capsys)
    assert status != 0
    assert out.splitlines() == ["case.wide_space_violations = 0"]
    assert "LU.b" in err

    layout, cell = new_layout()
    box(layout, cell, ACTIV, 0, 0, 2, 1)
    layout.write(str(tmp_path / "activ.gds"))
    status, out, err = run([str(tmp_path / "activ.gds"), "--markers", str(tmp_path)], capsys)
    assert status != 0
    assert out.splitlines() == ["case.lub_violations = 1"]
    assert "Metal1" in err
