PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/sirdll.sim.loop/spec/loop/tt

.PHONY: lock test pytest signoff sizing tuning duty clean

# Closed transistor loop at the typical corner, with its lock transient plot
lock:
	signoff sim signoff/sirdll.toml loop --corner tt
	$(PYTHON) doc/plot_lock.py $(LOOP_RUN)/loop_cycles.csv doc/plots/lock_tt.png

test: pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/invdelay.py

tuning:
	for corner in tt ss_hot ff_cold; do signoff sim signoff/sirdll.toml tuning --corner $$corner; done

duty:
	for corner in tt ss_hot ff_cold; do signoff sim signoff/sirdll.toml duty --corner $$corner; done

clean:
	rm -rf build
