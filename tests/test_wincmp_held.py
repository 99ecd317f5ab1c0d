import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))
sys.path.insert(0, str(ROOT / "tests"))
from sim import wincmp  # noqa: E402
import wincmp_held  # noqa: E402
from test_wincmp_bench import cases_data  # noqa: E402

VDD = 1.71


def flip(data, case, name):
    """Invert one output over the whole hold of one case."""
    start = 10e-9 + case * wincmp.HOLD * wincmp.PERIOD
    inside = (data["time"] >= start) & (data["time"] < start + wincmp.HOLD * wincmp.PERIOD)
    data[f"v({name})"][inside] = VDD - data[f"v({name})"][inside]
    return data


def test_right_cases_count_none():
    assert wincmp_held.wrong_cases(wincmp.case_results(cases_data(VDD), VDD)) == []


def test_two_wrong_cases_count_two():
    data = flip(flip(cases_data(VDD), 2, "mhi"), 13, "mcen")
    wrong = wincmp_held.wrong_cases(wincmp.case_results(data, VDD))
    assert [w[:2] for w in wrong] == [wincmp.CASES[2][:2], wincmp.CASES[13][:2]]


def test_two_wrong_outputs_of_one_case_count_one():
    data = flip(flip(cases_data(VDD), 3, "mhi"), 3, "v2lo")
    assert len(wincmp_held.wrong_cases(wincmp.case_results(data, VDD))) == 1


def test_missing_cases_fail():
    results = wincmp.case_results(cases_data(VDD), VDD)
    with pytest.raises(ValueError):
        wincmp_held.wrong_cases(results[:-1])


def test_cases_deck_keeps_its_title_first():
    deck = wincmp.cases_deck("ss_cold")
    lines = deck.splitlines()
    assert lines[0].startswith("* wincmp outputs for 17 held pairs")
    assert lines[1] == "* ss_cold"
    assert ".subckt wincmp" in deck and ".temp -40" in deck
    assert ".include header.spice" not in deck
