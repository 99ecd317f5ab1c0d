import re

import numpy as np
import pytest

from sim import line, spice

PERIOD = 4e-9
VDD = 1.8
INVERTER = 90e-12
GATE = 110e-12


def mid_delay(band, vc):
    return 1e-9 + 0.1e-9 * band + 0.5e-9 * vc


def pwl(rises, falls, stop, step=1e-12, edge=50e-12, invert=False):
    time = np.arange(0.0, stop + step / 2, step)
    changes = sorted([(t, 1.0) for t in rises] + [(t, 0.0) for t in falls])
    points_t, points_v = [0.0], [0.0]
    for t, level in changes:
        points_t += [t - edge / 2, t + edge / 2]
        points_v += [points_v[-1], level]
    wave = np.interp(time, points_t, points_v) * VDD
    return time, (VDD - wave) if invert else wave


def write_point(path, band, vc, stop, slow=()):
    """Waves of one table point, cut at the run's stop. A band in slow never delivers out."""
    count = int(stop / PERIOD) + 2
    rises = 0.2e-9 + PERIOD * np.arange(count)
    falls = rises + PERIOD / 2
    first = mid_delay(band, vc)
    second = 2 * first if band not in slow else 1.0
    time, ref = pwl(rises, falls, stop)
    _, mid = pwl(rises + first, falls + first, stop)
    _, out = pwl(rises + second, falls + second, stop)
    # midb is mid inverted, so its rising edges follow mid's falling ones
    _, midb = pwl(falls + first + INVERTER, rises + first + INVERTER, stop)
    _, outm = pwl(rises + second + GATE, falls + second + GATE, stop)
    rows = np.column_stack([time, ref, mid, out, midb, outm])
    np.savetxt(path, rows, header="time v(ref) v(mid) v(out) v(midb) v(outm)", comments="")


def fake_runner(decks, slow=()):
    def run(deck, workdir, name):
        decks.append((name, deck))
        workdir.mkdir(parents=True, exist_ok=True)
        bits, vc, stop = {}, None, None
        for row in deck.splitlines():
            if m := re.match(r"alter (vb\d) dc = (\S+)", row):
                bits[m.group(1)] = float(m.group(2)) > 0
            elif m := re.match(r"alter vvc dc = (\S+)", row):
                vc = float(m.group(1))
            elif m := re.match(r"tran \S+ (\S+)", row):
                stop = float(m.group(1))
            elif m := re.match(r"wrdata (\S+)", row):
                band = sum(1 << i for i in range(3) if bits[f"vb{i}"])
                write_point(workdir / m.group(1), band, vc, stop, slow)
        return ""
    return run


def table(tmp_path, monkeypatch, first_tail, bands=(0, 7), vcs=(0.0, 1.8), slow=()):
    decks = []
    monkeypatch.setattr(spice, "run", fake_runner(decks, slow))
    result = line.delay_table("* header", "", tmp_path, vcs, bands=bands, vdd=VDD, first_tail=first_tail)
    return result, decks


def points_of(deck):
    return re.findall(r"wrdata (?:first_)?b(\d)_vc([0-9.]+)\.txt", deck)


def test_first_pass_gives_the_known_delays(tmp_path, monkeypatch):
    result, _ = table(tmp_path, monkeypatch, 4.5e-9)
    for i, band in enumerate((0, 7)):
        for j, vc in enumerate((0.0, 1.8)):
            assert result["mid"][i, j] == pytest.approx(mid_delay(band, vc), abs=1e-13)
            assert result["out"][i, j] == pytest.approx(2 * mid_delay(band, vc), abs=1e-13)
            assert result["inv_rise"][i, j] == pytest.approx(INVERTER, abs=1e-13)
            assert result["tg_rise"][i, j] == pytest.approx(GATE, abs=1e-13)


def test_only_points_past_the_first_stop_run_again(tmp_path, monkeypatch):
    # Out of band 7 at 1.8 V lands at 4.2 + 5.2 ns, past the first stop of 8.7 ns. Band 7 at 0 V
    # (outm at 7.71 ns) and band 0 end in time.
    _, decks = table(tmp_path, monkeypatch, 4.5e-9)
    assert [name for name, _ in decks] == ["line_first", "line"]
    assert len(points_of(decks[0][1])) == 4
    assert points_of(decks[1][1]) == [("7", "1.800")]
    assert "tran 10p 8.7e-09" in decks[0][1]
    assert "tran 10p 1.22e-08" in decks[1][1]


def test_first_pass_agrees_with_one_full_pass(tmp_path, monkeypatch):
    both, _ = table(tmp_path / "both", monkeypatch, 4.5e-9)
    single, decks = table(tmp_path / "single", monkeypatch, None)
    assert [name for name, _ in decks] == ["line"]
    for key in ("mid", "out", "inv_rise", "tg_rise"):
        assert np.array_equal(both[key], single[key])


def test_crossing_near_the_first_stop_runs_again(tmp_path, monkeypatch):
    # band 7 at 0 V: outm rises at 4.2 + 3.4 + 0.11 = 7.71 ns, 40 ps inside a first stop of 7.75 ns
    _, decks = table(tmp_path, monkeypatch, 3.55e-9, bands=(7,), vcs=(0.0,))
    assert [name for name, _ in decks] == ["line_first", "line"]
    assert points_of(decks[1][1]) == [("7", "0.000")]


def test_edges_missing_at_full_length_fail(tmp_path, monkeypatch):
    with pytest.raises(spice.SpiceError):
        table(tmp_path, monkeypatch, 4.5e-9, slow=(7,))
