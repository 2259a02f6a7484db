# Pixel logic: synthesis to kit cells, Icarus test and transistor smoke run

PDK_ROOT ?= /opt/pdk
LOGIC_BUILD := build/logic
LOGIC_STDCELL := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LOGIC_RTL := rtl/lfsr_counter.sv rtl/pixel_logic.sv
LOGIC_PORTS := hit clk sel rst_n sin test cfg sout test_p test_n trim0 trim1 trim2 trim3 trim4
LOGIC_TB := tests/logic/tb_pixel_logic.sv tests/logic/dlygate4sd3_model.v
LOGIC_SELF_CHECK := tests/logic/tb_self_check.sv tests/logic/pixel_logic_reference.sv tests/logic/dlygate4sd3_model.v
LOGIC_RESET_TEST := tests/logic/tb_reset.sv tests/logic/dlygate4sd3_model.v
LOGIC_SMOKE := build/logic_smoke

.PHONY: logic logic-test logic-bench logic-smoke

logic: $(LOGIC_BUILD)/pixel_logic.spice

# abc can hang without a writable TMPDIR and a known TERM
$(LOGIC_BUILD)/pixel_logic.json $(LOGIC_BUILD)/pixel_logic_netlist.v &: $(LOGIC_RTL) scripts/synth_logic.tcl
	@mkdir -p $(LOGIC_BUILD)
	LOGIC_BUILD=$(LOGIC_BUILD) TMPDIR=/tmp TERM=xterm yosys -q -l $(LOGIC_BUILD)/yosys.log -c scripts/synth_logic.tcl

$(LOGIC_BUILD)/pixel_logic.spice: $(LOGIC_BUILD)/pixel_logic.json scripts/yosys_to_spice.py
	$(PYTHON) scripts/yosys_to_spice.py $< $@ --cells $(LOGIC_STDCELL)/spice/sg13g2_stdcell.spice \
	  --ports "$(LOGIC_PORTS)"

$(LOGIC_BUILD)/kit_cells.v: $(LOGIC_RTL) $(LOGIC_BUILD)/pixel_logic_netlist.v tests/logic/kit_models.py
	$(PYTHON) tests/logic/kit_models.py $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v $@ \
	  $(LOGIC_RTL) $(LOGIC_BUILD)/pixel_logic_netlist.v --skip sg13g2_dlygate4sd3_1

# The same cells with 0.1 ns on every path, so that races between cells show
$(LOGIC_BUILD)/kit_cells_timed.v: $(LOGIC_RTL) $(LOGIC_BUILD)/pixel_logic_netlist.v tests/logic/kit_models.py
	$(PYTHON) tests/logic/kit_models.py $(LOGIC_STDCELL)/verilog/sg13g2_stdcell.v $@ \
	  $(LOGIC_RTL) $(LOGIC_BUILD)/pixel_logic_netlist.v --skip sg13g2_dlygate4sd3_1 --path-delay $(LOGIC_PATH_DELAY)

$(LOGIC_BUILD)/netlist_timescale.v: $(LOGIC_BUILD)/pixel_logic_netlist.v
	{ echo '`timescale 1ns / 10ps'; cat $<; } > $@

# The same testbench runs on the RTL and on the synthesised netlist, each with
# zero-delay cells and with timed cells. Any compiler message fails the test, so
# the RTL stays Icarus-clean.
LOGIC_PATH_DELAY := 0.1
LOGIC_VIEWS := rtl netlist rtl_timed netlist_timed

logic-test: $(LOGIC_BUILD)/kit_cells.v $(LOGIC_BUILD)/kit_cells_timed.v $(LOGIC_BUILD)/netlist_timescale.v $(LOGIC_TB)
	@set -eo pipefail; \
	for view in $(LOGIC_VIEWS); do \
	  case $$view in rtl*) design="$(LOGIC_RTL)" ;; *) design=$(LOGIC_BUILD)/netlist_timescale.v ;; esac; \
	  case $$view in \
	    *_timed) cells=$(LOGIC_BUILD)/kit_cells_timed.v; flags=-gspecify ;; \
	    *) cells=$(LOGIC_BUILD)/kit_cells.v; flags= ;; \
	  esac; \
	  iverilog -g2012 -Wall $$flags -o $(LOGIC_BUILD)/tb_$$view.vvp $(LOGIC_TB) $$design \
	    $$cells $(LOGIC_STDCELL)/verilog/sg13g2_udp.v \
	    > $(LOGIC_BUILD)/iverilog_$$view.log 2>&1 || { cat $(LOGIC_BUILD)/iverilog_$$view.log; exit 1; }; \
	  if [ -s $(LOGIC_BUILD)/iverilog_$$view.log ]; then cat $(LOGIC_BUILD)/iverilog_$$view.log; exit 1; fi; \
	  echo "== $$view"; \
	  vvp -n $(LOGIC_BUILD)/tb_$$view.vvp > $(LOGIC_BUILD)/tb_$$view.log 2>&1 || { cat $(LOGIC_BUILD)/tb_$$view.log; exit 1; }; \
	  grep -E '^(FAIL|lost_hits|hit_high_shifts_(min|max)|sweep_(steps|corrupted_words)|cfg_(sweep_steps|corrupted_words)|unknown_outputs|failures|[0-9]+ passed)' $(LOGIC_BUILD)/tb_$$view.log; \
	  grep -q '^[0-9]* passed, 0 failed$$' $(LOGIC_BUILD)/tb_$$view.log; \
	done

# Self-checking bench against the reference model and the reset test, on the same
# four views. Failures are figures, so the target fails only when a bench cannot
# run or prints no figure.
logic-bench: $(LOGIC_BUILD)/kit_cells.v $(LOGIC_BUILD)/kit_cells_timed.v $(LOGIC_BUILD)/netlist_timescale.v \
  $(LOGIC_SELF_CHECK) $(LOGIC_RESET_TEST)
	@set -eo pipefail; \
	for view in $(LOGIC_VIEWS); do \
	  case $$view in rtl*) design="$(LOGIC_RTL)" ;; *) design=$(LOGIC_BUILD)/netlist_timescale.v ;; esac; \
	  case $$view in \
	    *_timed) cells=$(LOGIC_BUILD)/kit_cells_timed.v; flags=-gspecify ;; \
	    *) cells=$(LOGIC_BUILD)/kit_cells.v; flags= ;; \
	  esac; \
	  for bench in self_check reset; do \
	    case $$bench in \
	      self_check) sources="$(LOGIC_SELF_CHECK)"; figures='words|bits_compared|hits_sent|hits_in_configuration|failures' ;; \
	      reset) sources="$(LOGIC_RESET_TEST)"; figures='reset_checks|unknown_outputs|failures' ;; \
	    esac; \
	    run=$(LOGIC_BUILD)/$${bench}_$$view; \
	    iverilog -g2012 -Wall $$flags -s tb_$$bench -o $$run.vvp $$sources $$design \
	      $$cells $(LOGIC_STDCELL)/verilog/sg13g2_udp.v > $$run.iverilog.log 2>&1 \
	      || { cat $$run.iverilog.log; exit 1; }; \
	    if [ -s $$run.iverilog.log ]; then cat $$run.iverilog.log; exit 1; fi; \
	    vvp -n $$run.vvp > $$run.log 2>&1 || { cat $$run.log; exit 1; }; \
	    echo "== $$view $$bench"; \
	    grep '^FAIL' $$run.log || true; \
	    grep -E "^($$figures) = [0-9]+$$" $$run.log; \
	    for figure in $${figures//|/ }; do \
	      grep -qE "^$$figure = [0-9]+$$" $$run.log || { echo "$$run.log has no $$figure"; exit 1; }; \
	    done; \
	  done; \
	done

# Transistor smoke run, plain ngspice with the kit's init file. Other corners are
# made by editing the deck's model, supply and temperature lines, for example
# make logic-smoke LOGIC_CORNERS="tt ss ff".
LOGIC_CORNERS ?= tt
logic_corner_tt := mos_tt 1.2 27
logic_corner_ss := mos_ss 1.08 0
logic_corner_ff := mos_ff 1.32 70
LOGIC_SMOKE_US := 1.415
LOGIC_SMOKE_READ_AFTER := 1.12e-6

logic-smoke: $(LOGIC_BUILD)/pixel_logic.spice benches/logic_smoke.sp
	@set -eo pipefail; \
	for corner in $(LOGIC_CORNERS); do \
	  case $$corner in \
	    tt) set -- $(logic_corner_tt) ;; ss) set -- $(logic_corner_ss) ;; ff) set -- $(logic_corner_ff) ;; \
	    *) echo "unknown corner $$corner"; exit 1 ;; \
	  esac; \
	  run=$(LOGIC_SMOKE)_$$corner; mkdir -p $$run; \
	  cp $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit $$run/.spiceinit; \
	  sed -e "s/ mos_tt$$/ $$1/" -e "s/^\.param vdd=1\.2$$/.param vdd=$$2/" -e "s/^\.temp 27$$/.temp $$3/" \
	    benches/logic_smoke.sp > $$run/logic_smoke.sp; \
	  TIMEFORMAT=%U; \
	  { time ( cd $$run && PDK_ROOT=$(PDK_ROOT) PDK=ihp-sg13g2 ROOT=$(CURDIR) \
	      ngspice -b logic_smoke.sp > run.log 2>&1 ) ; } 2> $$run/cpu_s.txt \
	    || { cat $$run/run.log; exit 1; }; \
	  echo "== $$corner ($$1, $$2 V, $$3 C)"; \
	  grep -E '^[a-z_]+ = ' $$run/run.log; \
	  awk '{ printf "cpu_s = %.1f\ncpu_s_per_us = %.0f\n", $$1, $$1 / $(LOGIC_SMOKE_US) }' $$run/cpu_s.txt; \
	  $(PYTHON) -m kaipixelcounter.readout $$run/logic_smoke.txt --after $(LOGIC_SMOKE_READ_AFTER) \
	    | tee $$run/readout.log; \
	  grep -q '^count_0 = 32755$$' $$run/readout.log; \
	  grep -q '^smoke_failures = 0$$' $$run/run.log; \
	done
