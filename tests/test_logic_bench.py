import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb"))

import run  # noqa: E402
from closed_loop import Case, Sample, Trace, check_band_steps, check_lock, check_start  # noqa: E402

PERIOD = 2e-9
CYCLE = 8 * PERIOD
QUIET = {"mhi": 0, "mcen": 0, "mlo": 0}


def sample(cycle, band=0, pre=0, arm=1, lock=0, delay=PERIOD, vc=0.9, inputs=QUIET, wide=None):
    wide = int(not lock) if wide is None else wide
    return Sample(cycle, cycle * CYCLE, dict(inputs), band, pre, arm, lock, 0, 0, vc, vc, 0.0, delay, PERIOD, 1,
                  wide)


def locking_trace(lock_at=40, length=120, delay=PERIOD, drop_at=None, wide=None):
    """wide, where given, is the setting in every cycle; otherwise it follows the scheme."""
    trace = Trace()
    for cycle in range(length):
        closed = cycle < 2
        locked = lock_at <= cycle and (drop_at is None or cycle < drop_at)
        trace.append(sample(cycle, pre=int(closed), arm=int(not closed), lock=int(locked), delay=delay, wide=wide))
    return trace


def failed(case):
    return [c["what"] for c in case.failures]


# CHECKS ON A TRACE

def test_lock_time_known_answer():
    case = Case("lock", "")
    locked = check_lock(case, locking_trace(lock_at=40), 0, 64)
    assert locked.cycle == 40
    assert case.checks[0]["detail"] == f"{40 * CYCLE * 1e6:.3f} us"
    assert not failed(case)


def test_lock_late_fails_the_budget():
    case = Case("lock", "")
    check_lock(case, locking_trace(lock_at=130, length=220), 0, 64)
    assert failed(case) == ["lock within 2 us of release"]


def test_lock_at_two_periods_fails():
    case = Case("lock", "")
    check_lock(case, locking_trace(delay=2 * PERIOD), 0, 64)
    assert failed(case) == ["line delay of one period at lock"]


def test_lock_drop_fails():
    case = Case("lock", "")
    check_lock(case, locking_trace(drop_at=70), 0, 64)
    assert failed(case) == ["lock held for 64 cycles"]


@pytest.mark.parametrize("wide, miss", [(0, "wide setting held from release until lock"),
                                        (1, "lock setting while locked")])
def test_loop_setting_against_lock_fails(wide, miss):
    case = Case("lock", "")
    check_lock(case, locking_trace(wide=wide), 0, 64)
    assert failed(case) == [miss]


def test_no_lock_fails():
    case = Case("lock", "")
    assert check_lock(case, locking_trace(lock_at=10_000), 0, 64) is None
    assert failed(case) == ["lock rises"]


def test_band_jump_and_fast_steps_fail():
    steady = Trace(sample(c, band=c // 6) for c in range(30))
    case = Case("steps", "")
    check_band_steps(case, steady, 0)
    assert not failed(case)
    jump = Trace(sample(c, band=0 if c < 10 else 2) for c in range(20))
    case = Case("steps", "")
    check_band_steps(case, jump, 0)
    assert failed(case)
    fast = Trace(sample(c, band=c // 5) for c in range(20))
    case = Case("steps", "")
    check_band_steps(case, fast, 0)
    assert failed(case)


def test_start_order():
    case = Case("start", "")
    check_start(case, locking_trace(), 0)
    assert not failed(case)
    early = Trace(sample(c, pre=0, arm=1) for c in range(10))
    case = Case("start", "")
    check_start(case, early, 0)
    assert failed(case) == ["band 0 with presets closed for two cycles before arm"]
    both = Trace(sample(c, pre=1, arm=int(c >= 2)) for c in range(10))
    case = Case("start", "")
    check_start(case, both, 0)
    assert "arm and preset never together" in failed(case)


# FIGURES

def record(name, *oks, what="check"):
    return {"name": name, "setting": "", "checks": [{"what": what, "ok": ok, "detail": ""} for ok in oks]}


def all_records(**override):
    records = [record("fits_current", True)]
    for name in run.CASES:
        if name in run.FLAG_CHECKS:
            records.append(record(name, True, what=run.FLAG_CHECKS[name]))
        else:
            records.append(record(name, True))
    return [override.get(r["name"], r) for r in records]


def test_figures_known_answer():
    records = all_records(lock_500=record("lock_500", True, False, False))
    _, figures = run.summarise(records, {"unknown_outputs": 0})
    assert figures == {"failures": 2, "cases": len(run.CASES), "out_of_band_flagged": 1, "unknown_outputs": 0}


def test_flag_needs_both_ends():
    for name in run.FLAG_CHECKS:
        records = all_records(**{name: record(name, False, what=run.FLAG_CHECKS[name])})
        _, figures = run.summarise(records, {"unknown_outputs": 3})
        assert figures["out_of_band_flagged"] == 0
        assert figures["failures"] == 1
        assert figures["unknown_outputs"] == 3


def test_stale_fit_and_missing_case_fail():
    records = [r for r in all_records(fits_current=record("fits_current", True, False)) if r["name"] != "clock_stop"]
    report, figures = run.summarise(records, {"unknown_outputs": 0})
    assert figures["failures"] == 2
    assert figures["cases"] == len(run.CASES) - 1
    assert "clock_stop: FAIL, the case reported nothing" in report


def test_garbled_records_fail():
    with pytest.raises(KeyError):
        run.summarise([{"name": "lock_400"}], {"unknown_outputs": 0})
    with pytest.raises(KeyError):
        run.summarise(all_records(), {})


def test_worst_reset_to_lock():
    rows = [{"fref": 400e6, "us": 1.25}, {"fref": 500e6, "us": 0.75}, {"fref": 600e6, "us": 0.5}]
    assert run.worst(rows) == 1.25
    assert run.worst(list(reversed(rows))) == 1.25
    rows[2]["us"] = 1.5
    assert run.worst(rows) == 1.5
    assert run.worst(list(reversed(rows))) == 1.5
    assert run.worst(rows[:2]) is None
    rows[0]["us"] = None
    assert run.worst(rows) is None


def test_missing_fit_cannot_run(tmp_path):
    with pytest.raises(run.CannotRun):
        run.logic(tmp_path)
    with pytest.raises(run.CannotRun):
        run.reset_to_lock(tmp_path / "none.json")
