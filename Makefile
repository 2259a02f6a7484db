# kaipixelcounter build and checks
SHELL := /bin/bash
comma := ,
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all typ test check crossings plots clean
all: logic

include rtl/logic.mk
include layout/core.mk
include flow/flow.mk
include model/model.mk

# whole channel at typical, count read back through the serial chain
typ: logic
	signoff sim signoff/kaipixelcounter.toml channel --corner tt

test:
	$(PYTHON) -m pytest -q tests

check: logic core-gds model test logic-test
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

# each block's shortest bench at the crossings beyond the locked corners, outside CI
CROSSING_BENCHES := pulse noise stability startup firing sel_swap
CROSSING_CORNERS := slow_cold fast_hot_low fast_mos_slow_passives slow_mos_fast_passives

crossings: logic
	@mkdir -p build/crossings
	@for bench in $(CROSSING_BENCHES); do for corner in $(CROSSING_CORNERS); do \
	  echo "== signoff sim crossings/crossings.toml $$bench --corner $$corner"; \
	  signoff sim crossings/crossings.toml $$bench --corner $$corner 2>&1 | tee build/crossings/$$bench.$$corner.log; \
	done; done

# datasheet plots from one run of the pulse, noise and trim benches and the model's S-curves, outside CI
PLOTS_RUN := build/signoff/plots
PLOTS_SCANS := build/scurve
PLOTS_CORNERS := tt,ss,ff

plots: core-gds model
	signoff sim signoff/kaipixelcounter.toml pulse noise trim --corner $(PLOTS_CORNERS) -j 3 --out $(PLOTS_RUN)
	@set -e; for corner in $(subst $(comma), ,$(PLOTS_CORNERS)); do \
	  $(PYTHON) -m kaipixelcounter.scurve --corner $$corner --out $(PLOTS_SCANS)/$$corner; \
	done
	$(PYTHON) scripts/plots.py $(PLOTS_RUN) doc --corners $(PLOTS_CORNERS) --scans $(PLOTS_SCANS)

clean:
	rm -rf build
