# Counter logic through the stock OpenROAD flow, with the RTL of rtl/logic.mk

FLOW_HOME ?= /opt/orfs/flow
FLOW_BUILD ?= build/flow

.PHONY: flow
flow:
	FLOW_HOME=$(FLOW_HOME) LOGIC_RTL="$(LOGIC_RTL)" FLOW_BUILD=$(FLOW_BUILD) scripts/flow.sh
