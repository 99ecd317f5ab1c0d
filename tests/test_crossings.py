import numpy as np
import pytest

from scripts import load
from sim import deck, div8, lksamp, spice

crossings = load("crossings")

PS = 1e-12
VCS = np.round(np.arange(0.4, 1.401, 0.1), 2)


def line_table(inv_offset_ps):
    """Eight bands of 8 x (150 + 40 band + 80 (vc - 0.4)) ps, gate path 100 ps, inverter path offset by band."""
    bands = np.arange(8)
    out = 8 * (150 + 40 * bands[:, None] + 80 * (VCS[None, :] - 0.4)) * PS
    gate = np.full(out.shape, 100 * PS)
    inv = gate + np.asarray(inv_offset_ps, dtype=float)[:, None] * PS
    return {"bands": bands, "vcs": VCS, "out": out, "inv_rise": inv, "tg_rise": gate}


def csv_text(table, order=None):
    rows = []
    for i, band in enumerate(table["bands"]):
        for j, vc in enumerate(table["vcs"]):
            rows.append(f"{band},{vc:.2f},{table['out'][i, j] / 2e-12:.3f},{table['out'][i, j] / PS:.3f},"
                        f"{table['inv_rise'][i, j] / PS:.3f},{table['tg_rise'][i, j] / PS:.3f}")
    if order is not None:
        rows = [rows[k] for k in order]
    return "band,vc_v,ref_to_mid_ps,ref_to_out_ps,inv_rise_ps,tg_rise_ps\n" + "\n".join(rows) + "\n"


# TAPMATCH AT THE LOCK POINT

def test_tap_mismatch_reads_the_lock_band():
    # 2.16 ns is 270 ps a cell: band 2 at vc 0.9 V, nearest the centre
    offsets = [9, 9, 5, 9, 9, 9, 9, 9]
    band, vc, diff = crossings.tap_mismatch(line_table(offsets), 2.16e-9)
    assert band == 2
    assert vc == pytest.approx(0.9, abs=1e-9)
    assert diff == pytest.approx(5 * PS, abs=1e-15)


@pytest.mark.parametrize("sign", [1, -1])
def test_tap_mismatch_sign_is_inverter_minus_gate(sign):
    offsets = [0, 0, sign * 7, 0, 0, 0, 0, 0]
    assert crossings.tap_mismatch(line_table(offsets), 2.16e-9)[2] == pytest.approx(sign * 7 * PS, abs=1e-15)


def test_delay_table_round_trip_in_any_row_order(tmp_path):
    table = line_table([1, 2, 3, 4, 5, 6, 7, 8])
    order = np.random.default_rng(3).permutation(8 * VCS.size)
    path = tmp_path / "delay_table.csv"
    path.write_text(csv_text(table, order))
    read = crossings.read_delay_table(path)
    assert list(read["bands"]) == list(range(8))
    assert np.allclose(read["vcs"], VCS)
    for key in ("out", "inv_rise", "tg_rise"):
        assert np.allclose(read[key], table[key], atol=1e-15)


@pytest.mark.parametrize("damage", ["drop_row", "drop_column", "nan", "empty"])
def test_garbled_delay_table_fails(tmp_path, damage):
    text = csv_text(line_table([0] * 8))
    lines = text.splitlines()
    if damage == "drop_row":
        text = "\n".join(lines[:-1]) + "\n"
    elif damage == "drop_column":
        text = "\n".join(",".join(line.split(",")[:-1]) for line in lines) + "\n"
    elif damage == "nan":
        text = text.replace(lines[5], lines[5].rsplit(",", 1)[0] + ",nan")
    else:
        text = lines[0] + "\n"
    path = tmp_path / "delay_table.csv"
    path.write_text(text)
    with pytest.raises((crossings.BenchFault, ValueError)):
        crossings.read_delay_table(path)


# DETECTOR TRANSFER

ERRORS = [-100, -20, -10, 0, 10, 20, 100]


@pytest.mark.parametrize("gain", [0.2, -0.2])
def test_linear_transfer_passes_with_either_sign(gain):
    assert crossings.transfer_faults(ERRORS, [gain * e - 1.5 for e in ERRORS]) == []


@pytest.mark.parametrize("gain", [0.2, -0.2])
def test_dead_zone_is_caught(gain):
    charges = [gain * (e - 15 * np.sign(e)) if abs(e) > 15 else 0.001 * gain * e for e in ERRORS]
    faults = crossings.transfer_faults(ERRORS, charges)
    assert any("dead zone" in f for f in faults)


def test_reversed_step_is_caught():
    charges = [0.2 * e for e in ERRORS]
    charges[4], charges[5] = charges[5], charges[4]
    assert any("monotonic" in f for f in crossings.transfer_faults(ERRORS, charges))


@pytest.mark.parametrize("errors, charges", [
    ([-10, 0, 10], [-2, 0, 2]),
    (ERRORS, [0, 1, 2, np.nan, 4, 5, 6]),
    ([-100, -20, 0, -10, 10, 20, 100], list(range(7))),
])
def test_garbled_transfer_fails(errors, charges):
    with pytest.raises(ValueError):
        crossings.transfer_faults(errors, charges)


# PUMP CURRENTS

def sweep():
    return np.round(np.arange(0.3, 1.501, 0.05), 2)


@pytest.mark.parametrize("where", [0.4, 1.4])
def test_pump_mismatch_worst_at_either_end(where):
    vc = sweep()
    iup = np.full(vc.size, 100e-6)
    idn = iup.copy()
    idn[np.isclose(vc, where)] = 96e-6
    idn[np.isclose(vc, 0.9)] = 99e-6
    fig = crossings.pump_currents(vc, iup, idn)
    assert fig["mismatch_pct"] == pytest.approx(100 * 4 / 98, rel=1e-9)
    assert fig["mismatch_vc"] == pytest.approx(where)
    assert fig["idn_09"] == pytest.approx(99e-6)


def test_pump_mismatch_outside_the_window_is_ignored():
    vc = sweep()
    iup = np.full(vc.size, 100e-6)
    idn = iup.copy()
    idn[0] = 50e-6
    assert crossings.pump_currents(vc, iup, idn)["mismatch_pct"] == pytest.approx(0.0)


@pytest.mark.parametrize("damage", ["short", "nan", "zero"])
def test_garbled_pump_sweep_fails(damage):
    vc = sweep()
    iup = np.full(vc.size, 100e-6)
    idn = iup.copy()
    if damage == "short":
        idn = idn[:-1]
    elif damage == "nan":
        idn[5] = np.nan
    else:
        iup[:] = 0
        idn[:] = 0
    with pytest.raises(ValueError):
        crossings.pump_currents(vc, iup, idn)


def test_climb_must_rise_every_cycle():
    assert crossings.climb_faults([0.01, 0.07, 0.10, 0.13]) == []
    assert "cycle 2" in crossings.climb_faults([0.01, 0.07, 0.07, 0.13])[0]
    assert "cycle 1" in crossings.climb_faults([0.05, 0.04, 0.10, 0.13])[0]
    with pytest.raises(ValueError):
        crossings.climb_faults([0.01, np.nan, 0.1])
    with pytest.raises(ValueError):
        crossings.climb_faults([0.01, 0.02])


# FILTER NODES

def test_filter_units_counted_per_node():
    top = "xc1a vc1 vss cfilt\nxc1b vc1 vss cfilt\nxc2a vc2 vss cfilt\nxline ref mid out vc1 vc2 vcdl\n"
    assert crossings.filter_units(top) == (2, 1)
    with pytest.raises(crossings.BenchFault):
        crossings.filter_units("xc1a vc1 vss cfilt\n")


def test_node_ratio_known_answer():
    node = {("line", 0.9): 100e-15, ("pump", 0.9): 20e-15, "unit": 140e-15}
    assert crossings.node_ratios(node, (4, 1))[0.9] == pytest.approx((560 + 120) / (140 + 120))
    assert crossings.node_ratios(node, (1, 4))[0.9] == pytest.approx((140 + 120) / (560 + 120))
    with pytest.raises(ValueError):
        crossings.node_ratios({"unit": 140e-15}, (4, 1))


# BIAS START-UP

def test_bias_start_up_passes_and_fails():
    assert crossings.bias_faults(5e-6, {0.1: (5.02e-6, 1e-7), 10: (4.98e-6, 6e-6)}) == []
    assert crossings.bias_faults(5e-6, {0.1: (5.02e-6, 1e-7), 10: (1e-9, None)}) != []
    assert crossings.bias_faults(5e-6, {0.1: (4.0e-6, 1e-7)}) != []
    assert crossings.bias_faults(float("nan"), {}) != []


# BIAS WIDE SETTING

LOW = {"ip1": 5.00e-6, "ip2": 5.01e-6}


def test_wide_doubling_passes():
    assert crossings.wide_faults(LOW, {"ip1": 9.96e-6, "ip2": 9.98e-6}) == []


@pytest.mark.parametrize("factor", [1.0, 4.0, -2.0, 1.89, 2.11])
def test_wide_not_doubling_fails(factor):
    high = {name: factor * value for name, value in LOW.items()}
    assert len(crossings.wide_faults(LOW, high)) == 2


@pytest.mark.parametrize("bad", ["ip1", "ip2"])
def test_wide_judges_each_output(bad):
    high = {name: 2 * value for name, value in LOW.items()}
    high[bad] = LOW[bad]
    faults = crossings.wide_faults(LOW, high)
    assert len(faults) == 1 and bad in faults[0]


@pytest.mark.parametrize("low, high", [
    ({"ip1": 5e-6}, {"ip1": 1e-5, "ip2": 1e-5}),
    (LOW, {"ip1": 1e-5, "ip2": float("nan")}),
    ({"ip1": 0.0, "ip2": 5e-6}, {"ip1": 0.0, "ip2": 1e-5}),
])
def test_wide_missing_or_garbled_figure_fails(low, high):
    assert len(crossings.wide_faults(low, high)) == 1


# HEADERS

def test_header_check_reads_plain_deck_headers(tmp_path):
    (tmp_path / "header.spice").write_text(crossings.spice.corner_header("ss_cold"))
    crossings.header_check(tmp_path, "ss_cold")
    with pytest.raises(crossings.BenchFault):
        crossings.header_check(tmp_path, "ff_hot")
    with pytest.raises(crossings.BenchFault):
        crossings.header_check(tmp_path / "empty", "ss_cold")


# CRITERIA OF THE DECK BENCHES AND THE LINE

def test_clkrx_duty_limits_and_missing_figures():
    good = {"duty_low": 49.6, "duty_mid": 50.0, "duty_high": 50.4}
    assert crossings.clkrx_verdict(good) == []
    assert len(crossings.clkrx_verdict(dict(good, duty_high=50.6))) == 1
    assert len(crossings.clkrx_verdict(dict(good, duty_low=49.4))) == 1
    missing = crossings.clkrx_verdict({"duty_mid": 50.0, "duty_high": 50.7})
    assert len(missing) == 2
    assert "no duty" in missing[0] and "0.6, 1.2 V" not in missing[0] and "0.6 V" in missing[0]


def test_tuning_limits_on_each_side():
    good = {"f_low_mhz": 350.0, "f_high_mhz": 650.0, "overlap_min_pct": 40.0, "band_step_max_v": 0.4,
            "window_v": 0.8}
    assert crossings.tuning_verdict(good) == []
    for key, bad in (("f_low_mhz", 401.0), ("f_high_mhz", 599.0), ("overlap_min_pct", 9.0),
                     ("band_step_max_v", 0.8)):
        assert len(crossings.tuning_verdict(dict(good, **{key: bad}))) == 1


FAILED_MEASURE = """duty_mid            =  4.99914e+01

Error: measure  high_low  trig(TRIG) : out of interval
 .meas tran high_low trig v(xlow.ref) val=    8.55e-01     rise=14 targ v(xlow.ref) val=    8.55e-01     fall=14 failed!

"""


def test_failed_measure_is_not_a_fatal_log():
    assert crossings.log_fault(FAILED_MEASURE) is None
    assert crossings.log_fault(FAILED_MEASURE + "Error: no such vector v(ref)\n") is not None
    assert crossings.log_fault("Error: measure high_low : out of interval\nsingular matrix\n") is not None


STEPPING_LOG = """Note: Starting dynamic gmin stepping
Warning: singular matrix:  check node xcp.ccz

Warning: Dynamic gmin stepping failed
Note: Starting true gmin stepping
Note: True gmin stepping completed
No. of Data Rows : 6458
"""


def test_stepping_warning_passes_only_when_stepping_completed():
    tolerant = crossings.SteppingTolerant(crossings.spice.FATAL)
    assert crossings.spice.FATAL.search(STEPPING_LOG) is not None
    assert tolerant.search(STEPPING_LOG) is None
    failed = STEPPING_LOG.replace("Note: True gmin stepping completed", "Warning: True gmin stepping failed")
    assert tolerant.search(failed) is not None
    assert tolerant.search(STEPPING_LOG + "Error: no such vector v(up)\n") is not None
    assert tolerant.search("Note: gmin stepping completed\nWarning: singular matrix: check node a\n") is not None


def test_require_names_missing_and_garbled_figures():
    with pytest.raises(crossings.BenchFault, match="duty_out"):
        crossings.require({"duty_line": 50.0, "duty_out": float("nan")}, ("duty_line", "duty_out"), "outbuf")
    with pytest.raises(crossings.BenchFault, match="power_uw"):
        crossings.require({"duty_line": 50.0}, ("power_uw",), "outbuf")


# ROWS AND TABLE

def test_crashed_bench_is_a_failed_row(tmp_path, monkeypatch):
    def crash(crossing, work):
        raise OSError("ngspice not found")

    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    monkeypatch.setitem(crossings.RUNNERS, "bias", crash)
    row = crossings.run_block("ss_cold", "bias")
    assert crossings.verdict(row) == "fail"
    assert "ngspice not found" in row["faults"][0]
    assert (tmp_path / "ss_cold" / "bias" / "row.json").exists()


def test_table_marks_missing_rows_as_failed(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)
    text = crossings.table(crossings.stored_rows(("ff_hot",), ("div8",)))
    assert "| ff_hot | div8 | bench/div8.py | not run | fail |" in text
    assert "- ff_hot, div8: not run" in text


def test_note_table_replaced_between_markers_only(tmp_path):
    note = tmp_path / "note.md"
    note.write_text(f"intro\n{crossings.BEGIN}\nold\n{crossings.END}\nafter\n")
    crossings.write_note("new\n", note)
    assert note.read_text() == f"intro\n{crossings.BEGIN}\nnew\n{crossings.END}\nafter\n"
    note.write_text("no markers\n")
    with pytest.raises(crossings.BenchFault):
        crossings.write_note("new\n", note)


def test_stepping_row_follows_its_strict_row(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "RUNS", tmp_path)

    def ok(crossing, work):
        return "figures", []

    monkeypatch.setitem(crossings.RUNNERS, "pfd", ok)
    crossings.run_block("ss_cold", "pfd", crossings.STEPPING_VARIANT)
    rows = crossings.stored_rows(("ss_cold",), ("pfd",))
    assert [r["figures"] for r in rows] == ["not run", "figures"]
    assert [crossings.verdict(r) for r in rows] == ["fail", "pass"]
    assert "stepping warnings accepted" in rows[1]["bench"]


# RUN FOLDERS

def test_div8_runs_each_case_in_its_own_folder(tmp_path, monkeypatch):
    folders = []

    def run(text, work, name):
        folders.append(work)
        work.mkdir(parents=True)
        (work / f"{name}.sp").write_text(text)
        return ""

    def flat(path):
        time = np.linspace(0, 1e-6, 50)
        return {"time": time, "v(ref)": 0 * time, "v(div)": 0 * time, "i(vdut)": 0 * time}

    monkeypatch.setattr(spice, "run", run)
    monkeypatch.setattr(spice, "read_wrdata", flat)
    text, faults = crossings.div8("ss_cold", tmp_path)
    names = [f"ss_cold_{f}" for f in div8.FREQS_MHZ] + [f"ss_cold_500_start{k}" for k in range(4)]
    assert folders == [tmp_path / name for name in names]
    assert len(faults) == len(names)
    assert "divides by 8 in 0 of 9 runs" in text


def test_lksamp_runs_its_deck_in_the_crossing_folder(tmp_path, monkeypatch):
    folders = []

    def run(name, corner, work):
        folders.append(work)
        work.mkdir(parents=True)
        (work / "header.spice").write_text(spice.corner_header(corner))
        return ""

    figures = {"early_ps": -70.0, "late_ps": 60.0, "rng_ps": -5.0, "polarity_ok": True, "power_uw": 150.0}
    monkeypatch.setattr(deck, "run", run)
    monkeypatch.setattr(spice, "read_wrdata", lambda path: {})
    monkeypatch.setattr(lksamp, "measure", lambda data, vdd: figures)
    text, faults = crossings.lksamp("ff_hot", tmp_path)
    assert folders == [tmp_path / "ff_hot"]
    assert faults == []
    assert text.startswith("early/late edges -70/+60 ps")
