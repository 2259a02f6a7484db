# core layout, picture and sign-off
KLAYOUT ?= klayout
KLAYOUT_TECH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_LAYOUT ?= $(PYTHON_EXE)

.PHONY: core-gds core-plot core

# The GDS is always redrawn: it takes seconds, and a planted fault patches layout/core.py in place.
core-gds:
	mkdir -p build/core
	rm -f build/core/core.gds
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -rd out=build/core/core.gds -r layout/core.py

core-plot: core-gds
	$(PYTHON_LAYOUT) layout/plot.py build/core/core.gds doc/core_layout.png

core: core-gds
	signoff run signoff/core.toml
