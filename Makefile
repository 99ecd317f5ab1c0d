PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
LOOP_RUN := build/signoff/sirdll.sim.loop/spec/loop/tt

.PHONY: setup layout implant extract lock test pytest signoff sizing tuning duty fits logic crossings plots ripple-plot noise-plot results clean

# Python packages that the project imports. Debian's ngspice, Icarus or patch (which the implant
# check's test applies its planted bug with) is installed only where that tool is not on the PATH,
# because the machine's own builds come first.
PACKAGES := numpy scipy matplotlib pytest cocotb gdstk klayout
setup:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check $(PACKAGES)
	@for tool in ngspice iverilog patch; do \
		command -v $$tool >/dev/null || { apt-get update -qq && apt-get install -y -qq $$tool >/dev/null; } || exit 1; \
	done

# The drawn delay line, which every sign-off run of the line reads
layout: build/layout/vcdl.gds

build/layout/vcdl.gds: layout/vcdl.py
	mkdir -p build/layout
	$(PYTHON) layout/vcdl.py $@

# The implant enclosure of the drawn line's diffusion and taps (nsd.5a, psd.5a), which neither
# Magic's rules nor the kit's KLayout deck reports; pytest runs the same check on a fresh drawing
implant: build/layout/vcdl.gds
	$(PYTHON) drc/implant.py $< vcdl

# The extracted line that every bench simulates: Magic's, with the varactor wells' sidewall junctions
EXTRACTED := build/layout/vcdl.extracted.spice
extract: $(EXTRACTED)

$(EXTRACTED): build/layout/vcdl.gds layout/junction.py cells/vcdl.spice cells/dcell.spice
	signoff extract signoff/vcdl.toml vcdl -D extracted= --to build/magic
	$(PYTHON) layout/junction.py build/layout/vcdl.gds build/magic/vcdl.spice $@

# Closed transistor loop at the typical corner, with its lock transient plot.
# signoff sim exits non-zero when any row misses, so the plot step, which needs this run's
# cycles, is what fails a broken run.
lock: setup extract
	rm -rf $(LOOP_RUN)
	-signoff sim signoff/sirdll.toml loop --corner tt
	$(PYTHON) doc/plot_lock.py $(LOOP_RUN)/loop_cycles.csv doc/plots/lock_tt.png

test: setup pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

# The configurations are independent, so they run side by side, each into its own log, and the
# logs are printed whole one after another. Any run that exits non-zero fails the target.
SIGNOFF_LOGS := build/signoff-logs
signoff: extract
	@cat signoff/pending
	@rm -rf $(SIGNOFF_LOGS) && mkdir -p $(SIGNOFF_LOGS)
	@pids=""; for config in $(CONFIGS); do \
		signoff run $$config > $(SIGNOFF_LOGS)/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat $(SIGNOFF_LOGS)/$$(basename $$config .toml).log; done; \
	exit $$status

sizing:
	$(PYTHON) sizing/gmid.py
	$(PYTHON) sizing/invdelay.py

tuning: extract
	for corner in tt ss_hot ff_cold; do signoff sim signoff/sirdll.toml tuning --corner $$corner; done

duty: extract
	for corner in tt ss_hot ff_cold; do signoff sim signoff/sirdll.toml duty --corner $$corner; done

# Fits that the logic bench closes around, committed with their generator
FIT_CORNERS := tt_cold tt ss_hot ff_cold
fits: extract
	for corner in $(FIT_CORNERS); do \
		$(PYTHON) -m model.fit --corner $$corner --work build/fits/$$corner --out model/fits/$$corner.json || exit 1; \
	done

# Every node of the settled closed loop at each corner, at 500 MHz and in the band that the
# start-up ends in, which the loop bench's lock and kicked decks go on from (sim/lockstate.py),
# committed with their generator; run after make fits or any change to the cells, top or layout,
# since the loop bench refuses a state made on another circuit or in another band. The corners
# are independent (make -j3 locks).
LOCK_CORNERS := tt ss_hot ff_cold
.PHONY: locks $(LOCK_CORNERS:%=lock-%)
locks: $(LOCK_CORNERS:%=lock-%)

$(LOCK_CORNERS:%=lock-%): lock-%: extract
	$(PYTHON) bench/loop.py --corner $* --lock

# Controller closed around the committed fits, and its reset test
logic:
	$(PYTHON) tb/run.py logic

# Controller through the stock OpenROAD flow on sky130hd, into build/flow
.PHONY: flow
flow:
	bash flow/run.sh

# Each block's shortest bench at the crossings of the ranges, outside CI
crossings: extract
	$(PYTHON) bench/crossings.py --note

# Cold start on transistors closed on the controller of rtl/ (CORNER=tt, ss_hot or ff_cold), and
# one supply-ripple point of the locked loop at tt, both outside CI
.PHONY: coldstart ripple-check
CORNER ?= tt
COLDSTART_TRACE := build/coldstart/$(CORNER)/model/reset_to_lock/trace_500.csv
coldstart: extract $(COLDSTART_TRACE)
	$(PYTHON) bench/coldstart.py --corner $(CORNER)
	$(PYTHON) doc/plot_coldstart.py build/coldstart/$(CORNER) doc/plots/coldstart_$(CORNER).png

build/coldstart/%/model/reset_to_lock/trace_500.csv: model/fits/%.json model/loop.py tb/closed_loop.py tb/test_reset_to_lock.py $(wildcard rtl/*.sv)
	SIGNOFF_DIR=build/coldstart/$*/model $(PYTHON) tb/run.py reset-to-lock $<

# One supply-ripple point on transistors beside the model, outside CI. The 2 MHz point of the
# supply-jitter row: make ripple-check RIPPLE_HZ=2e6 RIPPLE_OPTIONS="--settle 80 --skip 60e-9 --span 500e-9"
CORNER ?= tt
RIPPLE_HZ ?= 10e6
RIPPLE_OPTIONS ?=
ripple-check: extract
	$(PYTHON) bench/ripple_check.py --corner $(CORNER) --frequency $(RIPPLE_HZ) $(RIPPLE_OPTIONS)

# The 2 MHz point of the supply-jitter row on transistors: a rippled and a quiet run side by side,
# one ripple period of settling and two whole periods measured (make ripple-2mhz CORNER=ss_hot)
.PHONY: ripple-2mhz
ripple-2mhz: extract
	$(PYTHON) bench/ripple_check.py --corner $(CORNER) --frequency 2e6 --settle 20 --periods 2 --quiet

# Convergence of the loop bench at one corner (make convergence CORNER=ss_hot SETTING=reltol):
# the base run, the largest step halved or reltol 1e-4, each in build/convergence/loop/CORNER/;
# make convergence-report prints every figure's move against the base run.
SETTING ?= base
.PHONY: convergence convergence-report
convergence: extract
	$(PYTHON) bench/convergence.py run --bench loop --corner $(CORNER) --setting $(SETTING)

convergence-report:
	$(PYTHON) bench/convergence.py report --bench loop

# Tuning curves and the README's results table, from the last whole sign-off run
RUN := build/signoff/sirdll/spec
plots:
	$(PYTHON) doc/plot_tuning.py doc/plots/tuning.png $(foreach c,tt ss_hot ff_cold,$(c)=$(RUN)/tuning/$(c)/delay_table.csv)
	$(PYTHON) doc/plot_lock.py $(RUN)/loop/tt/loop_cycles.csv doc/plots/lock_tt.png

# Model supply-ripple sweep on the committed fits, with the transistor point of make ripple-check
RIPPLE_POINT := 1e7=31.48
ripple-plot:
	$(PYTHON) doc/plot_ripple.py --transistor $(RIPPLE_POINT) --run "make ripple-check on commit cd78e79"

# Jitter by source at tt with the loop's transfers, from a noise run on the tt fit's loop numbers
noise-plot:
	SIGNOFF_CORNER=tt SIGNOFF_DIR=build/noise/tt $(PYTHON) model/noise.py $$($(PYTHON) -c "import json; n = json.load(open('model/fits/tt.json'))['figures']; print(' '.join(f'--{k} {n[k]:.6g}' for k in ('wn1', 'wn2', 'k1', 'k2', 'c1', 'c2', 'vc1', 'vc2')), '--band', int(n['band']))") --psd build/noise/tt_psd.csv
	$(PYTHON) doc/plot_noise.py doc/plots/jitter_sources.png "tt, extracted line=build/noise/tt_psd.csv" fit=model/fits/tt.json

# Picture of the drawn line for its note
layout-plot: build/layout/vcdl.gds
	$${PYTHON_EXE:-/opt/eda/bin/python3} doc/plot_layout.py build/layout/vcdl.gds doc/plots/vcdl_layout.png

results:
	$(PYTHON) doc/results_table.py $(RUN) "$(RUN_NAME)" build/signoff/vcdl/spec

clean:
	rm -rf build

# Random jitter estimate at the kick transient's step and at half that step, side by side, with
# the committed fit's lock point and loop numbers (make noise-step CORNER=ss_hot)
NOISE_STEP_RUN = build/noise-step/$(CORNER)
.PHONY: noise-step
noise-step: extract
	@mkdir -p $(NOISE_STEP_RUN)
	@steps=$$($(PYTHON) -c "from model import noise; print(noise.KICK_STEP, noise.KICK_STEP / 2)"); \
	pids=""; for step in $$steps; do \
		SIGNOFF_CORNER=$(CORNER) SIGNOFF_DIR=$(NOISE_STEP_RUN)/$$step $(PYTHON) model/noise.py --fit model/fits/$(CORNER).json \
			--kick-step $$step --json $(NOISE_STEP_RUN)/$$step.json > $(NOISE_STEP_RUN)/$$step.log 2>&1 & pids="$$pids $$!"; \
	done; \
	status=0; for pid in $$pids; do wait $$pid || status=1; done; \
	for step in $$steps; do grep -h "kick step\|^rj_ps_rms\|Error" $(NOISE_STEP_RUN)/$$step.log; done; \
	[ $$status = 0 ] && $(PYTHON) -c "import json, sys; kept, half = (json.load(open(f'$(NOISE_STEP_RUN)/{step}.json'))['rj_ps_rms'] for step in sys.argv[1:]); \
		print(f'rj_ps_rms moves by {100 * (half / kept - 1):+.2f}% at half the step (under 5% to keep the step)')" $$steps
