import shutil
import subprocess
import sys
from pathlib import Path

import gdstk
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "drc"))

import implant  # noqa: E402

TAP, DIFF, NSDM, PSDM = implant.TAP, implant.DIFF, implant.NSDM, implant.PSDM
MET1 = (68, 20)


def write(path, boxes, top="vcdl"):
    """A one-cell GDS of (layer, x0, y0, x1, y1) boxes in um."""
    library = gdstk.Library()
    cell = library.new_cell(top)
    for (layer, datatype), x0, y0, x1, y1 in boxes:
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer, datatype=datatype))
    library.write_gds(str(path))
    return path


def strip(implant_layer, left, right=0.125, tap=TAP):
    """A 10 x 0.41 um tap strip whose implant reaches left and right past its two ends."""
    return [(tap, 0, 0, 10, 0.41), (implant_layer, -left, -0.125, 10 + right, 0.535)]


def test_flush_end_found_at_the_middle_of_the_edge(tmp_path):
    found = implant.violations(write(tmp_path / "a.gds", strip(NSDM, 0)), "vcdl")
    assert found == [("nsd.5a", 0.0, pytest.approx(0.205), pytest.approx(0.0))]


def test_enclosure_just_under_the_rule_is_found_and_the_rule_itself_passes(tmp_path):
    short = implant.violations(write(tmp_path / "a.gds", strip(PSDM, 0.12)), "vcdl")
    assert [(rule, x, distance) for rule, x, _, distance in short] == [("psd.5a", 0.0, pytest.approx(0.12))]
    assert implant.violations(write(tmp_path / "b.gds", strip(PSDM, 0.125)), "vcdl") == []
    half = implant.violations(write(tmp_path / "c.gds", strip(PSDM, 0.06, 0.06)), "vcdl")
    assert [(x, distance) for _, x, _, distance in half] == [(0.0, pytest.approx(0.06)), (10.0, pytest.approx(0.06))]


def test_each_implant_is_judged_by_its_own_rule(tmp_path):
    boxes = strip(NSDM, 0) + [(DIFF, 20, 0, 30, 0.41), (PSDM, 20 - 0.125, -0.125, 30, 0.535)]
    found = implant.violations(write(tmp_path / "a.gds", boxes), "vcdl")
    assert [(rule, x) for rule, x, _, _ in found] == [("nsd.5a", 0.0), ("psd.5a", 30.0)]


def test_order_does_not_follow_the_drawing(tmp_path):
    near, far = strip(PSDM, 0.0), [(TAP, 20, 0, 30, 0.41), (PSDM, 20 - 0.05, -0.125, 30.125, 0.535)]
    first = implant.violations(write(tmp_path / "a.gds", near + far), "vcdl")
    second = implant.violations(write(tmp_path / "b.gds", far + near), "vcdl")
    assert first == second
    assert [(x, round(distance, 3)) for _, x, _, distance in first] == [(0.0, 0.0), (20.0, 0.05)]


def test_butted_junction_is_left_out_but_its_open_ends_are_not(tmp_path):
    # n-tap from 0 to 1 butted to p diffusion from 1 to 3, implants meeting at x = 1
    boxes = [(TAP, 0, 0, 1, 0.41), (DIFF, 1, 0, 3, 0.41), (NSDM, -0.125, -0.125, 1, 0.535), (PSDM, 1, -0.125, 3, 0.535)]
    found = implant.violations(write(tmp_path / "a.gds", boxes), "vcdl")
    assert [(rule, x) for rule, x, _, _ in found] == [("psd.5a", 3.0)]


def test_edge_partly_butted_is_found_where_it_is_not(tmp_path):
    # the n-tap is 0.8 um tall and the p diffusion it butts only 0.41 um, so the upper 0.39 um of
    # the n-tap's right edge ends flush with the nsdm
    boxes = [(TAP, 0, 0, 1, 0.8), (DIFF, 1, 0, 3, 0.41), (NSDM, -0.125, -0.125, 1, 0.925), (PSDM, 1, -0.125, 3.125, 0.535)]
    found = implant.violations(write(tmp_path / "a.gds", boxes), "vcdl")
    assert [(rule, x, round(y, 3)) for rule, x, y, _ in found] == [("nsd.5a", 1.0, 0.605)]


def test_shapes_in_placed_cells_are_judged(tmp_path):
    library = gdstk.Library()
    child = library.new_cell("child")
    for layer, x0, y0, x1, y1 in strip(NSDM, 0.125, 0):
        child.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))
    top = library.new_cell("vcdl")
    top.add(gdstk.Reference(child, (5, 0)))
    library.write_gds(str(tmp_path / "a.gds"))
    found = implant.violations(tmp_path / "a.gds", "vcdl")
    assert [(rule, x) for rule, x, _, _ in found] == [("nsd.5a", 15.0)]


def test_missing_file_fails(tmp_path):
    with pytest.raises(implant.ImplantError, match="no such file"):
        implant.violations(tmp_path / "none.gds", "vcdl")


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "a.gds"
    path.write_bytes(b"\x00\x06\x00\x02garbled" * 3)
    with pytest.raises(implant.ImplantError):
        implant.violations(path, "vcdl")


def test_missing_top_cell_fails(tmp_path):
    with pytest.raises(implant.ImplantError, match="no cell vcdl"):
        implant.violations(write(tmp_path / "a.gds", strip(NSDM, 0.125), top="other"), "vcdl")


def test_cell_without_doped_diffusion_fails(tmp_path):
    boxes = [(TAP, 0, 0, 10, 0.41), (MET1, 0, 0, 10, 0.41)]
    with pytest.raises(implant.ImplantError, match="no diffusion"):
        implant.violations(write(tmp_path / "a.gds", boxes), "vcdl")


def test_command_exit_codes(tmp_path, capsys):
    assert implant.main(["implant.py", str(write(tmp_path / "a.gds", strip(NSDM, 0.125))), "vcdl"]) == 0
    assert implant.main(["implant.py", str(write(tmp_path / "b.gds", strip(NSDM, 0))), "vcdl"]) == 1
    assert "nsd.5a: enclosure 0.000 um, under 0.125 um, at (0.000, 0.205)" in capsys.readouterr().out
    assert implant.main(["implant.py", str(tmp_path / "none.gds"), "vcdl"]) == 2
    assert implant.main(["implant.py"]) == 2


def draw(layout_dir, path):
    subprocess.run([sys.executable, str(layout_dir / "vcdl.py"), str(path)], check=True)
    return path


def test_drawn_line_meets_both_rules(tmp_path):
    assert implant.violations(draw(ROOT / "layout", tmp_path / "vcdl.gds"), "vcdl") == []


def test_drawn_line_without_its_implant_ends_fails(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "layout", copy / "layout")
    patch = ROOT / "tests" / "faults" / "implant_ends_missing.patch"
    subprocess.run(["patch", "-p1", "-s", "-i", str(patch)], cwd=copy, check=True)
    found = implant.violations(draw(copy / "layout", tmp_path / "vcdl.gds"), "vcdl")
    expected = [("nsd.5a", 0.0, 3.705), ("nsd.5a", 108.8, 3.705)]
    expected += [("psd.5a", x, y) for x in (0.0, 108.8) for y in (-5.925, -2.025, 7.745)]
    assert [(rule, round(x, 3), round(y, 3)) for rule, x, y, _ in found] == expected
