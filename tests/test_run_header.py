import pytest

from sim import line, spice

VARIABLES = ("SIGNOFF_HEADER", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")


@pytest.fixture
def bare(monkeypatch):
    for name in VARIABLES:
        monkeypatch.delenv(name, raising=False)
    return monkeypatch


def lines_of(header):
    return header.splitlines()


def test_no_variables_give_the_typical_header(bare):
    assert spice.run_header() == spice.corner_header("tt")
    assert spice.run_corner()["temp"] == 25


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold", "ss_cold"])
def test_a_corner_alone_gives_its_own_header(bare, corner):
    bare.setenv("SIGNOFF_CORNER", corner)
    header = spice.run_header()
    assert header == spice.corner_header(corner)
    assert lines_of(header)[0] == f"* {corner}"
    own = spice.corners()[corner]
    assert f".temp {own['temp']}" in lines_of(header)
    assert f".param vdd={own['vdd']}" in lines_of(header)


def test_crossing_header_takes_temp_and_vdd(bare):
    bare.setenv("SIGNOFF_CORNER", "ss_hot")
    bare.setenv("SIGNOFF_TEMP", "-40")
    bare.setenv("SIGNOFF_VDD", "1.71")
    header = spice.run_header()
    rows = lines_of(header)
    assert ".temp -40" in rows and ".temp 125" not in rows
    assert ".param vdd=1.71" in rows
    assert line.header_vdd(header) == pytest.approx(1.71)
    assert rows[0] == "* ss_hot at -40 C, 1.71 V"

    # process, res and cap stay the corner's
    own = lines_of(spice.corner_header("ss_hot"))
    changed = [(a, b) for a, b in zip(own, rows) if a != b]
    assert [a for a, _ in changed] == ["* ss_hot", ".temp 125"]
    assert any("parameters_fet_ss" in row for row in rows)
    assert any("res_high__cap_high" in row for row in rows)

    corner = spice.run_corner()
    assert (corner["temp"], corner["vdd"], corner["process"]) == (-40.0, 1.71, "ss")


def test_crossing_at_ff_cold_raises_temp_and_lowers_vdd(bare):
    bare.setenv("SIGNOFF_CORNER", "ff_cold")
    bare.setenv("SIGNOFF_TEMP", "125")
    bare.setenv("SIGNOFF_VDD", "1.71")
    rows = lines_of(spice.run_header())
    assert ".temp 125" in rows and ".param vdd=1.71" in rows
    assert ".temp -40" not in rows and ".param vdd=1.89" not in rows
    assert any("parameters_fet_ff" in row for row in rows)


@pytest.mark.parametrize("variable, value, kept", [("SIGNOFF_TEMP", "-40", ".param vdd=1.8"),
                                                   ("SIGNOFF_VDD", "1.89", ".temp 25")])
def test_one_variable_leaves_the_other_at_the_corner(bare, variable, value, kept):
    bare.setenv(variable, value)
    rows = lines_of(spice.run_header())
    assert kept in rows
    assert (".temp -40" if variable == "SIGNOFF_TEMP" else ".param vdd=1.89") in rows


def test_empty_variables_count_as_unset(bare):
    bare.setenv("SIGNOFF_CORNER", "ff_cold")
    bare.setenv("SIGNOFF_TEMP", "")
    bare.setenv("SIGNOFF_VDD", "")
    assert spice.run_header() == spice.corner_header("ff_cold")


def test_signoff_header_wins(bare, tmp_path):
    (tmp_path / "header.spice").write_text("* given\n.temp -40\n.param vdd=1.71\n")
    bare.setenv("SIGNOFF_HEADER", str(tmp_path / "header.spice"))
    bare.setenv("SIGNOFF_CORNER", "ss_hot")
    bare.setenv("SIGNOFF_TEMP", "-40")
    bare.setenv("SIGNOFF_VDD", "1.71")
    assert spice.run_header() == "* given\n.temp -40\n.param vdd=1.71\n"


@pytest.mark.parametrize("variable, value", [
    ("SIGNOFF_TEMP", "cold"), ("SIGNOFF_TEMP", "nan"), ("SIGNOFF_TEMP", "-300"), ("SIGNOFF_TEMP", "1.71V"),
    ("SIGNOFF_VDD", "1,71"), ("SIGNOFF_VDD", "inf"), ("SIGNOFF_VDD", "0"), ("SIGNOFF_VDD", "-1.8"),
])
def test_garbled_value_fails(bare, variable, value):
    bare.setenv("SIGNOFF_CORNER", "ss_hot")
    bare.setenv(variable, value)
    with pytest.raises(spice.SpiceError, match=variable):
        spice.run_header()
    with pytest.raises(spice.SpiceError, match=variable):
        spice.run_corner()


def test_unknown_corner_fails(bare):
    bare.setenv("SIGNOFF_CORNER", "nocorner")
    bare.setenv("SIGNOFF_TEMP", "-40")
    with pytest.raises(spice.SpiceError, match="nocorner"):
        spice.run_header()
    with pytest.raises(spice.SpiceError, match="nocorner"):
        spice.run_corner()
