import sys
from pathlib import Path

import gdstk
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))

import junction  # noqa: E402

LENGTH = junction.VARACTOR_L
MAGIC = f"""* vcdl, extracted by Magic
.subckt vcdl in out vc vss
X0 vss vc vss x1 sky130_fd_pr__pfet_01v8 ad=0.464 pd=3.78 as=148.672 ps=776.2 w=1.6 l={LENGTH}
X1 vss vc vss x2 sky130_fd_pr__pfet_01v8 ad=0.464 pd=3.78 as=0 ps=0 w=1.6 l={LENGTH}
X2 x1 in vss vss sky130_fd_pr__nfet_01v8 ad=0.79 pd=6.04 as=0.79 ps=6.04 w=2.73 l=0.15
Cw0 x1 vss 1e-15
.ends vcdl
"""


def layout(path, wells=2, long_side=LENGTH, second_well=(2.0, 7.0)):
    """Wells of 2 x 7 um over one 1.6 um wide gate each, and a wide well with a short gate."""
    library = gdstk.Library()
    top = library.new_cell("vcdl")
    for k in range(wells):
        x = 10.0 * k
        size = (2.0, 7.0) if k == 0 else second_well
        top.add(gdstk.rectangle((x, 0), (x + size[0], size[1]), layer=64, datatype=20))
        top.add(gdstk.rectangle((x + 0.2, 0.7), (x + 1.8, 1.3 + long_side), layer=65, datatype=20))
        top.add(gdstk.rectangle((x + 0.1, 1), (x + 1.9, 1 + long_side), layer=66, datatype=20))
    top.add(gdstk.rectangle((50, 0), (60, 7), layer=64, datatype=20))
    top.add(gdstk.rectangle((51, 1), (54, 2), layer=65, datatype=20))
    top.add(gdstk.rectangle((52, 0.5), (52.15, 2.5), layer=66, datatype=20))
    library.write_gds(str(path))
    return path


def test_wells_found_and_sidewall_added(tmp_path):
    perimeters = junction.varactor_wells(layout(tmp_path / "a.gds"))
    assert perimeters == pytest.approx([18.0, 18.0])
    out = junction.with_junctions(MAGIC, perimeters)
    assert "as=148.672" not in out
    assert out.count("as=0.464 ps=3.78") == 2
    caps = [line.split() for line in out.splitlines() if line.startswith("Cwell")]
    assert [c[1] for c in caps] == ["x1", "x2"]
    assert float(caps[0][3]) == pytest.approx(18.0 * 0.4875e-15, rel=1e-3)
    assert out.index("Cwell") < out.index(".ends")


def test_well_count_must_match(tmp_path):
    perimeters = junction.varactor_wells(layout(tmp_path / "b.gds", wells=1))
    with pytest.raises(junction.JunctionError):
        junction.with_junctions(MAGIC, perimeters)


def test_unequal_wells_fail_in_both_orders():
    for perimeters in ([18.0, 20.0], [20.0, 18.0]):
        with pytest.raises(junction.JunctionError):
            junction.with_junctions(MAGIC, perimeters)


def test_short_gate_is_no_varactor(tmp_path):
    assert junction.varactor_wells(layout(tmp_path / "c.gds", long_side=2.0)) == []


def test_garbled_netlist_fails(tmp_path):
    gds = layout(tmp_path / "d.gds")
    bad = tmp_path / "bad.spice"
    bad.write_text("* something else\n.subckt vcdl a b\n.ends\n")
    assert junction.main(["junction.py", str(gds), str(bad), str(tmp_path / "out.spice")]) == 1
    no_varactor = MAGIC.replace(f"l={LENGTH}", "l=0.15")
    with pytest.raises(junction.JunctionError):
        junction.with_junctions(no_varactor, [18.0, 18.0])
    assert junction.main(["junction.py", str(tmp_path / "missing.gds"), str(bad), str(tmp_path / "o.spice")]) == 1
