import importlib.util

import pytest

from sim import spice

spec = importlib.util.spec_from_file_location("model_bench", spice.ROOT / "bench" / "model.py")
bench = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench)


def fake_runner(root, body):
    (root / "tb").mkdir()
    (root / "tb" / "run.py").write_text("import sys\n" + body)


def test_reset_to_lock_reads_the_worst_figure(tmp_path, monkeypatch):
    fake_runner(tmp_path, "print('400 MHz: lock after 1.2 us')\nprint('reset_to_lock_us = 1.25')\n")
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    assert bench.reset_to_lock(tmp_path / "fit.json") == pytest.approx(1.25)


@pytest.mark.parametrize("body", [
    "print('reset_to_lock_us = 0.9')\nsys.exit(1)\n",
    "print('reset_to_lock_us = ')\n",
    "print('reset_to_lock_us = 0.9')\nprint('reset_to_lock_us = 1.1')\n",
    "print('no lock at 400 MHz')\n",
])
def test_reset_to_lock_fails_on_a_failed_or_garbled_run(tmp_path, monkeypatch, body):
    fake_runner(tmp_path, body)
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        bench.reset_to_lock(tmp_path / "fit.json")


def test_reset_to_lock_fails_without_the_runner(tmp_path, monkeypatch):
    monkeypatch.setattr(bench, "ROOT", tmp_path)
    with pytest.raises(RuntimeError):
        bench.reset_to_lock(tmp_path / "fit.json")

