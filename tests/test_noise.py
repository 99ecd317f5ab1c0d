import inspect
import json

import numpy as np
import pytest

from model import fit as fitting
from model import noise

WN1 = 4.4e7
WN2 = 2 * WN1
PS = 1e-12


def approx(expected, **tolerance):
    # no absolute floor: the figures are of order 1e-13 s
    tolerance.setdefault("abs", 0)
    return pytest.approx(expected, **tolerance)


def at(f):
    return 2j * np.pi * np.asarray(f, dtype=float)


def slope_db_per_decade(transfer, f):
    return 20 * np.log10(abs(transfer(at(10 * f))) / abs(transfer(at(f))))


# LOOP TRANSFERS

def test_transfers_at_wn1():
    s = 1j * WN1
    assert abs(noise.second_half(s, WN1, WN2)) == approx(1 / np.sqrt(10), rel=1e-9)
    assert abs(noise.first_half_rising(s, WN1, WN2)) == approx(1 / np.sqrt(10), rel=1e-9)
    assert abs(noise.first_half_falling(s, WN1, WN2)) == approx(2 / np.sqrt(10), rel=1e-9)
    assert abs(noise.first_half_both_edges(s, WN1, WN2)) == approx(1 / np.sqrt(2), rel=1e-9)


def test_both_edges_of_first_half_is_first_order():
    s = at(np.geomspace(1e3, 1e9, 25))
    assert np.allclose(noise.first_half_both_edges(s, WN1, WN2), s / (s + WN1), rtol=1e-12)


def test_pump_transfers():
    k, c = 300 * PS, 0.8e-12
    low = at(1e2)
    assert abs(noise.pump_one(low, WN1, WN2, k, c)) == approx(k / (c * WN1), rel=1e-4)
    assert abs(noise.pump_one(1j * WN1, WN1, WN2, k, c)) == approx(k / (c * WN1 * np.sqrt(2)), rel=1e-9)
    # pump two at wn1: k/c * j wn1 / ((1+j) wn1 (2+j) wn1)
    assert abs(noise.pump_two(1j * WN1, WN1, WN2, k, c / 2)) == approx(
        2 * k / (c * WN1 * np.sqrt(10)), rel=1e-9)


@pytest.mark.parametrize("transfer, slope", [
    (lambda s: noise.second_half(s, WN1, WN2), 40),
    (lambda s: noise.first_half_rising(s, WN1, WN2), 40),
    (lambda s: noise.first_half_falling(s, WN1, WN2), 20),
    (lambda s: noise.first_half_both_edges(s, WN1, WN2), 20),
    (lambda s: noise.pump_two(s, WN1, WN2, 1.0, 1.0), 20),
    (lambda s: noise.pump_one(s, WN1, WN2, 1.0, 1.0), 0),
])
def test_slopes_below_the_loop(transfer, slope):
    assert slope_db_per_decade(transfer, 1e3) == approx(slope, abs=0.05)


@pytest.mark.parametrize("transfer, slope", [
    (lambda s: noise.second_half(s, WN1, WN2), 0),
    (lambda s: noise.first_half_falling(s, WN1, WN2), -20),
    (lambda s: noise.pump_one(s, WN1, WN2, 1.0, 1.0), -20),
    (lambda s: noise.pump_two(s, WN1, WN2, 1.0, 1.0), -20),
])
def test_slopes_above_the_loop(transfer, slope):
    assert slope_db_per_decade(transfer, 1e10) == approx(slope, abs=0.05)


def test_falling_output_for_a_disturbance_on_both_edges():
    s = at(np.geomspace(1e3, 1e9, 25))
    falling = noise.falling_output(s, WN1, WN2)
    assert np.allclose(falling["first_rising"] + falling["first_falling"], s / (s + WN1), rtol=1e-9)
    assert np.allclose(falling["second_rising"] + falling["second_falling"],
                       noise.second_half(s, WN1, WN2), rtol=1e-9, atol=1e-15)
    # the second half's falling edges reach the falling output unrejected
    assert np.all(falling["second_falling"] == 1)


# EDGE DELAY FROM A NOISE CURRENT

def rectangle(height, width, step=5 * PS):
    t = np.arange(-width / 2 - 2 * step, width / 2 + 2.5 * step, step)
    return t, np.where(np.abs(t) < width / 2 + step / 2, height, 0.0)


def test_white_current_gives_known_edge_jitter():
    # delay variance of one edge is (S/2) * integral of Gamma^2
    freq = np.geomspace(1e3, 1e11, 81)
    white = np.full(len(freq), 1e-23)
    t, g = rectangle(3e3, 200 * PS)
    f = np.linspace(1e3, 250e6, 2001)
    psd = noise.edge_delay_psd(f, freq, white, t, g)
    sigma = np.sqrt(np.trapezoid(psd, f))
    expected = np.sqrt(1e-23 / 2 * np.trapezoid(g**2, t))
    assert sigma == approx(expected, rel=0.03)


def test_flicker_current_gives_known_delay_psd():
    # well below the sample rate the delay follows the current times the area of Gamma
    freq = np.geomspace(1e3, 1e11, 81)
    flicker = 1e-16 / freq
    t, g = rectangle(3e3, 200 * PS)
    f = np.array([1e4, 1e5])
    psd = noise.edge_delay_psd(f, freq, flicker, t, g)
    area = np.trapezoid(g, t)
    assert psd == approx(area**2 * 1e-16 / f, rel=0.02)


def test_integrated_rms_of_a_flat_psd():
    f = np.geomspace(1e4, 250e6, 400)
    rms = noise.integrate_rms(f, np.full(len(f), 1e-30))
    assert rms == approx(np.sqrt(1e-30 * (250e6 - 1e4)), rel=1e-6)


def test_band_without_points_fails():
    with pytest.raises(noise.NoiseError):
        noise.integrate_rms(np.array([1.0, 2.0]), np.ones(2))


# PUMP DUTY

def test_pump_white_noise_scales_with_duty():
    freq = np.geomspace(1e3, 1e11, 81)
    white = np.full(len(freq), 1e-22)
    quiet = (freq, np.full(len(freq), 1e-40))
    psd = noise.pump_psd(np.array([1e5, 1e7]), quiet, (freq, white), 0.07)
    assert psd == approx(0.07 * 1e-22, rel=0.02)


def test_pump_flicker_scales_with_duty_squared():
    freq = np.geomspace(1e3, 1e11, 81)
    flicker = 1e-16 / freq
    quiet = (freq, np.full(len(freq), 1e-40))
    psd = noise.pump_psd(np.array([1e4]), quiet, (freq, flicker), 0.07)
    assert psd[0] == approx(0.07**2 * 1e-16 / 1e4, rel=0.02)


def test_idle_state_fills_the_rest_of_the_cycle():
    freq = np.geomspace(1e3, 1e11, 81)
    white = (freq, np.full(len(freq), 1e-22))
    quiet = (freq, np.full(len(freq), 1e-40))
    psd = noise.pump_psd(np.array([1e6]), white, quiet, 0.07)
    assert psd[0] == approx(0.93 * 1e-22, rel=0.02)


# KICKS

def test_kick_sensitivity_sign_and_scale():
    reference = np.arange(5) * 2e-9
    shift = np.array([0.0, 1.0, 3.0, 1.0, 0.0]) * PS
    g = noise.kick_sensitivity(reference, reference + shift, kick=1e-15)
    assert g[2] == approx(3e3, rel=1e-6)
    assert noise.kick_sensitivity(reference, reference - shift, kick=1e-15)[2] == approx(-3e3, rel=1e-6)


@pytest.mark.parametrize("ends", [(2.0, 0.0), (0.0, 2.0)])
def test_kicks_that_miss_the_edge_fail(ends):
    reference = np.arange(5) * 2e-9
    shift = np.array([ends[0], 1.0, 3.0, 1.0, ends[1]]) * PS
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(reference, reference + shift, 1e-15)


def test_kicks_that_move_nothing_fail():
    reference = np.arange(5) * 2e-9
    with pytest.raises(noise.NoiseError):
        noise.kick_sensitivity(reference, reference.copy(), 1e-15)


# TRANSIENT STEP

def tran_row(deck):
    return next(row for row in deck.splitlines() if row.startswith("tran "))


@pytest.mark.parametrize("step, row", [
    (1e-12, "tran 1p 4e-08 0 2p"),
    (4e-12, "tran 4p 4e-08 0 8p"),
    (0.5e-12, "tran 0.5p 4e-08 0 1p"),
])
def test_transient_runs_at_its_step(step, row):
    assert tran_row(noise.transient_control(4e-8, ["v(a)"], "out.txt", step)) == row


@pytest.mark.parametrize("step", [0.0, -1e-12, float("nan"), float("inf")])
def test_transient_step_that_is_not_positive_fails(step):
    with pytest.raises(noise.NoiseError):
        noise.transient_control(4e-8, ["v(a)"], "out.txt", step)


class Stop(Exception):
    pass


def kick_deck(monkeypatch, tmp_path, **step):
    decks = []

    def run(deck, workdir, name):
        decks.append((name, deck))
        raise Stop

    monkeypatch.setattr(noise.spice, "run", run)
    points = {(half, name): {"time": 6.5e-9 + 0.1e-9 * k}
              for half in (1, 2) for k, name in enumerate(noise.TRANSITIONS)}
    offsets = noise.kick_offsets(120 * PS, 2e-9)
    with pytest.raises(Stop):
        noise.cell_sensitivity("* header", FLAT_LINE, tmp_path, 1.8, 2, (0.9, 0.9), 2e-9, points, offsets,
                               **step)
    assert [name for name, _ in decks] == ["kicks"]
    return decks[0][1]


def test_kick_deck_runs_at_the_step_it_is_given(monkeypatch, tmp_path):
    assert tran_row(kick_deck(monkeypatch, tmp_path, step=4e-12)).split()[1::3] == ["4p", "8p"]
    assert tran_row(kick_deck(monkeypatch, tmp_path, step=2e-12)).split()[1::3] == ["2p", "4p"]


def test_kick_deck_and_estimate_default_to_the_kick_step(monkeypatch, tmp_path):
    picoseconds = f"{noise.KICK_STEP * 1e12:g}p"
    assert tran_row(kick_deck(monkeypatch, tmp_path)).split()[1] == picoseconds
    # the model bench passes no step, so the estimate's default is the bench's step
    assert inspect.signature(noise.random_jitter).parameters["kick_step"].default == noise.KICK_STEP


# NOISE OUTPUT

def write_spectrum(path, rows, header="frequency       onoise_spectrum"):
    path.write_text(header + "\n" + "\n".join(" ".join(f"{v:.8e}" for v in row) for row in rows) + "\n")


def test_spectrum_is_read_as_psd(tmp_path):
    freq = np.geomspace(1e3, 1e6, 13)
    write_spectrum(tmp_path / "n.txt", [(f, 2e-12) for f in freq])
    got_f, psd = noise.read_spectrum(tmp_path / "n.txt")
    assert np.allclose(got_f, freq)
    assert np.allclose(psd, 4e-24, rtol=1e-6, atol=0)


def test_missing_spectrum_fails(tmp_path):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(tmp_path / "absent.txt")


@pytest.mark.parametrize("case", ["columns", "negative", "short", "order", "text", "nan"])
def test_garbled_spectrum_fails(tmp_path, case):
    freq = np.geomspace(1e3, 1e6, 13)
    path = tmp_path / "n.txt"
    if case == "columns":
        write_spectrum(path, [(f, 1e-12) for f in freq], header="frequency inoise_spectrum")
    elif case == "negative":
        write_spectrum(path, [(f, -1e-12) for f in freq])
    elif case == "short":
        write_spectrum(path, [(f, 1e-12) for f in freq[:3]])
    elif case == "order":
        write_spectrum(path, [(f, 1e-12) for f in freq[::-1]])
    elif case == "nan":
        write_spectrum(path, [(f, np.nan) for f in freq])
    else:
        path.write_text("frequency onoise_spectrum\nError: no such vector\n")
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(path)


# DETECTOR PULSES

def pulses(widths, period=2e-9, step=1e-12):
    t = np.arange(0, period * len(widths), step)
    v = np.zeros(len(t))
    for k, width in enumerate(widths):
        v[(t >= k * period + 0.5e-9) & (t < k * period + 0.5e-9 + width)] = 1.8
    return t, v


def test_pulse_width_of_the_last_pulses():
    t, v = pulses([300 * PS, 200 * PS, 130 * PS, 128 * PS, 126 * PS])
    assert noise.last_pulse_width(t, v, 0.9) == approx(128 * PS, rel=0.02)


def test_too_few_pulses_fail():
    t, v = pulses([130 * PS, 128 * PS])
    with pytest.raises(noise.NoiseError):
        noise.last_pulse_width(t, v, 0.9)


def test_kick_window_follows_the_cell_delay():
    offsets = noise.kick_offsets(250 * PS, 2e-9)
    assert offsets[0] == approx(noise.KICK_SPAN[0] * 250 * PS, rel=1e-9)
    assert offsets[-1] == approx(noise.KICK_SPAN[1] * 250 * PS, rel=1e-9)
    assert len(offsets) == noise.KICK_COUNT


def test_kick_window_of_a_cell_far_from_lock_fails():
    with pytest.raises(noise.NoiseError):
        noise.kick_offsets(500 * PS, 2e-9)


def test_cell_delay_of_a_known_edge():
    t = np.arange(0, 2e-9, 1e-12)
    node_in = np.clip((t - 0.5e-9) / 50e-12, 0, 1) * 1.8
    node_out = np.clip((t - 0.75e-9) / 50e-12, 0, 1) * 1.8
    assert noise.cell_delay(t, node_in, node_out, 0.9, 0.0) == approx(250 * PS, rel=1e-3)
    with pytest.raises(noise.NoiseError):
        noise.cell_delay(t, node_out, node_in, 0.9, 0.0)


# PUMP PROBES

PUMP = """.subckt cpump up dn pre ibias vc vdd vss
xpdummy dummy upt ps vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 m=12
xndummy dummy dnb ns vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 m=12
xcdummy dummy vss sky130_fd_pr__cap_mim_m3_1 w=25 l=25
.ends cpump
"""


def test_probes_sit_between_the_dummy_switches_and_their_node():
    text = noise.probed_pump(PUMP)
    lines = text.splitlines()
    assert lines[0] == ".subckt cpump_probed up dn pre ibias vc vdd vss isum"
    assert "xpdummy dprobe_p upt ps vdd" in text and "xndummy dprobe_n dnb ns vss" in text
    assert "xcdummy dummy vss" in text
    # net current into dummy: the source's probe counts positive, the sink's negative
    assert "vprobe_p dprobe_p dummy 0" in lines and "vprobe_n dummy dprobe_n 0" in lines
    assert "hprobe_p isum isum_n vprobe_p 1" in lines and "hprobe_n isum_n vss vprobe_n -1" in lines
    assert lines[-1].startswith(".ends")


@pytest.mark.parametrize("missing", ["xpdummy", "xndummy"])
def test_pump_without_its_dummy_switch_fails(missing):
    text = "\n".join(line for line in PUMP.splitlines() if not line.startswith(missing)) + "\n"
    with pytest.raises(noise.NoiseError):
        noise.probed_pump(text)


def test_netlist_without_a_pump_fails():
    with pytest.raises(noise.NoiseError):
        noise.probed_pump(".subckt dcell in out\n.ends dcell\n")


def test_injected_noise_is_seeded_and_sized():
    first = noise.noise_source("a", "n", 1e-9, 20e-6, 2e-12, seed=1)
    assert first == noise.noise_source("a", "n", 1e-9, 20e-6, 2e-12, seed=1)
    body = first.split("pwl(")[1].rstrip(")")
    numbers = np.array([word for row in body.splitlines() for word in row.lstrip("+ ").split()], dtype=float)
    values = numbers[1::2]
    assert len(values) == 501
    assert np.std(values) == approx(20e-6, rel=0.1)


# LINE NODES

FLAT_LINE = ".subckt vcdl in mid out vc1 vc2 b0 b1 b2 vddl vss\nX3 x2_x n1 vss vss nfet\n.ends vcdl\n"
SCHEMATIC_LINE = ".subckt vcdl in mid out vc1 vc2 b0 b1 b2 vddl vss\nx2 n1 n2 vc1 b0 b1 b2 vddl vss dcell\n.ends vcdl\n"


def test_flat_line_found_only_in_an_extraction():
    assert noise.flat_line(FLAT_LINE + SCHEMATIC_LINE.replace("vcdl", "other"))
    assert not noise.flat_line(SCHEMATIC_LINE)
    assert not noise.flat_line(".subckt dcell in out\n.ends dcell\n")


def test_nodes_of_the_cell_under_test():
    flat = noise.nodes("h1r", True)
    assert flat == {"in": "xh1r.n1", "x": "xh1r.x2_x", "out": "xh1r.n2", "next": "xh1r.x3_x"}
    assert noise.nodes("h1r", False)["x"] == "xh1r.x2.x"
    assert noise.nodes("h1r", False)["next"] == "xh1r.x3.x"


# LOOP FROM A COMMITTED FIT

def fresh_fit(tmp_path, corner="tt", **changes):
    fit = json.loads((fitting.ROOT / "model" / "fits" / "tt.json").read_text())
    fit["sources"] = fitting.source_hashes()
    fit["corner"] = corner
    fit["figures"].update(changes)
    path = tmp_path / f"{corner}.json"
    path.write_text(json.dumps(fit))
    return path, fit


def test_loop_from_a_fit_is_what_the_model_bench_passes(tmp_path):
    path, fit = fresh_fit(tmp_path, band=3.0, wn1=2.5e7, k2=4.1e-10, vc2=0.71)
    loop = noise.fit_loop(path, "tt")
    assert loop["band"] == 3 and isinstance(loop["band"], int)
    assert loop["wn1"] == 2.5e7 and loop["k2"] == 4.1e-10 and loop["vc2"] == 0.71
    for name in ("wn2", "k1", "c1", "c2", "vc1"):
        assert loop[name] == fit["figures"][name]


def test_fit_of_another_corner_fails(tmp_path):
    path, _ = fresh_fit(tmp_path, corner="ss_hot")
    with pytest.raises(noise.NoiseError):
        noise.fit_loop(path, "tt")


def test_fit_older_than_its_sources_fails(tmp_path):
    path, fit = fresh_fit(tmp_path)
    name = next(iter(fit["sources"]))
    fit["sources"][name] = "0" * 64
    path.write_text(json.dumps(fit))
    with pytest.raises(noise.NoiseError):
        noise.fit_loop(path, "tt")


@pytest.mark.parametrize("case", ["absent", "figure", "text"])
def test_missing_or_garbled_fit_fails(tmp_path, case):
    path, fit = fresh_fit(tmp_path)
    if case == "absent":
        path = tmp_path / "absent.json"
    elif case == "figure":
        del fit["figures"]["wn2"]
        path.write_text(json.dumps(fit))
    else:
        path.write_text("{ no fit")
    with pytest.raises(noise.NoiseError):
        noise.fit_loop(path, "tt")
