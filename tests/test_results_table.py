import importlib.util
import subprocess
import sys
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "doc" / "results_table.py"
spec = importlib.util.spec_from_file_location("results_table", SCRIPT)
results = importlib.util.module_from_spec(spec)
spec.loader.exec_module(results)

LIMITS = """
[[corner]]
name = "tt"
process = "tt"

[[corner]]
name = "ss_hot"
process = "ss"

[[corner]]
name = "ff_cold"
process = "ff"

[[spec]]
name = "static_error"
figure = "loop.static_phase_error_ps"
max = 50
unit = "ps"
about = "Static error"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 5
unit = "mW"
corners = ["tt"]
about = "Power"

[[spec]]
name = "range_low"
figure = "tuning.f_low_mhz"
max = 400
unit = "MHz"
about = "Low end"

[[spec]]
name = "jitter"
figure = "rates.rj_ps"
max = 3
unit = "ps"
about = "Jitter"

[[spec]]
name = "duty"
figure = "duty.duty_pct"
min = 47
max = 53
samples = 3
about = "Duty under mismatch"
"""

OWN = """
include = "signoff/sirdll.limits.toml"

[[spec]]
name = "dummy_coupling"
figure = "dummy.coupling_ratio"
max = 0.1
about = "Dummy coupling"

[[spec]]
name = "range_high_ss_cold"
figure = "tuning.f_high_mhz"
min = 600
at = {vdd = 1.71, temp = -40}
corners = ["ss_hot"]
about = "High end, slow and cold"
"""

VALUES = """row,where,value,unit,netlist
static_error,tt,5.67,ps,schematic
static_error,ss_hot,4.316,ps,schematic
static_error,ff_cold,6.779,ps,schematic
power,tt,4.84,mW,schematic
range_low,tt,278.8,MHz,schematic
range_low,ff_cold,383.7,MHz,schematic
duty,tt sample 1,52.04,%,schematic
duty,tt sample 2,47.52,%,schematic
duty,tt sample 3,50.1,%,schematic
range_high_ss_cold,ss_hot temp=-40 vdd=1.71,626.7,MHz,schematic
"""


def run(tmp_path, values=VALUES, logs=None):
    signoff = tmp_path / "signoff"
    signoff.mkdir(exist_ok=True)
    (signoff / "sirdll.limits.toml").write_text(LIMITS)
    (signoff / "sirdll.toml").write_text(OWN)
    spec_dir = tmp_path / "spec"
    spec_dir.mkdir(exist_ok=True)
    (spec_dir / "values.csv").write_text(values)
    for folder, text in (logs or {}).items():
        (spec_dir / folder).mkdir(parents=True)
        (spec_dir / folder / "command.log").write_text(text)
    return results.table(spec_dir, "a test run", signoff_dir=signoff)


def line(text, about):
    return next(row for row in text.splitlines() if row.startswith(f"| {about} |"))


# CORNERS WITH AND WITHOUT A FIGURE

def test_every_corner_known_answer(tmp_path):
    text = run(tmp_path)
    assert line(text, "Static error") == (
        "| Static error | at most 50 | 5.67 | 4.316 | 6.779 | ps | extracted line, other blocks schematic |")


def test_one_corner_missing_keeps_the_others(tmp_path):
    assert line(run(tmp_path), "Low end") == (
        "| Low end | at most 400 | 278.8 | not measured | 383.7 | MHz | extracted line, other blocks schematic |")


def test_no_value_anywhere(tmp_path):
    assert line(run(tmp_path), "Jitter") == (
        "| Jitter | at most 3 | not measured | not measured | not measured | ps | model fitted on the extracted line |")


def test_corner_outside_the_row_is_blank(tmp_path):
    assert line(run(tmp_path), "Power") == (
        "| Power | at most 5 | 4.84 |  |  | mW | extracted line, other blocks schematic |")


def test_marker_explained_once(tmp_path):
    text = run(tmp_path)
    assert text.splitlines()[0].count("not measured") == 1
    assert "| - |" not in text and ": -" not in text


def test_samples_spread_in_both_orders(tmp_path):
    expected = "| Duty under mismatch | 47 to 53 | 47.52 to 52.04 (3 samples) |  |  |  | extracted line, other blocks schematic |"
    assert line(run(tmp_path), "Duty under mismatch") == expected
    swapped = VALUES.replace("tt sample 1,52.04", "tt sample 1,47.52").replace("tt sample 2,47.52", "tt sample 2,52.04")
    assert line(run(tmp_path, swapped), "Duty under mismatch") == expected


# FIGURES THAT ONLY THE LOGS HOLD

def test_printed_figures_of_a_row_left_out_of_values(tmp_path):
    logs = {"dummy/tt": "# dummy table\ncoupling_ratio = 0.0312\n",
            "dummy/ss_hot": "coupling_ratio = 0.0450\nfollower_ratio = 3.1\n",
            "dummy/ff_cold": "# coupling_ratio, follower_ratio and follower_damping: no fit\n"}
    assert line(run(tmp_path, logs=logs), "Dummy coupling") == (
        "| Dummy coupling | at most 0.1 | tt: 0.0312, ss_hot: 0.045, ff_cold: not measured |  | "
        "pump step decks on the schematic pumps, at the committed fit's lock point |")


def test_failed_measure_is_no_value(tmp_path):
    logs = {"dummy/tt": "coupling_ratio = failed\n"}
    assert "tt: not measured, ss_hot: not measured" in line(run(tmp_path, logs=logs), "Dummy coupling")


def test_crossing_named(tmp_path):
    assert "| ss_cold: 626.7 |" in line(run(tmp_path), "High end, slow and cold")


# GARBLED OR MISSING INPUT

def test_garbled_value_fails(tmp_path):
    with pytest.raises(SystemExit, match="range_low at ff_cold"):
        run(tmp_path, VALUES.replace("383.7", "38x.7"))


def test_infinite_value_fails(tmp_path):
    with pytest.raises(SystemExit, match="not a finite number"):
        run(tmp_path, VALUES.replace("5.67", "inf"))


def test_garbled_printed_figure_fails(tmp_path):
    with pytest.raises(SystemExit, match="coupling_ratio"):
        run(tmp_path, logs={"dummy/tt": "coupling_ratio = 0.03.1\n"})


def test_missing_values_fails(tmp_path):
    run(tmp_path)
    (tmp_path / "spec" / "values.csv").unlink()
    with pytest.raises(SystemExit, match="values.csv is missing"):
        results.table(tmp_path / "spec", "a test run", signoff_dir=tmp_path / "signoff")


def test_values_without_columns_fails(tmp_path):
    with pytest.raises(SystemExit, match="no row, where and value columns"):
        run(tmp_path, "name,figure\nstatic_error,5.67\n")


# SOURCES BY BENCH

@pytest.mark.parametrize("figure, source", [
    ("loop.static_phase_error_ps", "extracted line, other blocks schematic"),
    ("loop.model_rate_error_pct", "model against transistors, extracted line"),
    ("loop.model_lock_mv", "model against transistors, extracted line"),
    ("rates.q", "model fitted on the extracted line"),
    ("dummy.follower_damping", "pump step decks on the schematic pumps, at the committed fit's lock point"),
    ("line.f_high_mhz", "extracted line"),
    ("pumpbudget.gain_error_pct", "schematic"),
])
def test_source_by_bench(figure, source):
    assert results.source_text({"name": "row", "figure": figure}, set()) == source


def test_command_line_prints_without_writing(tmp_path):
    run(tmp_path)
    readme = (SCRIPT.parents[1] / "README.md").read_text()
    done = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "spec"), "a test run", "--print"],
                          capture_output=True, text=True, check=True)
    assert done.stdout.startswith("Figures of a test run.")
    assert (SCRIPT.parents[1] / "README.md").read_text() == readme
