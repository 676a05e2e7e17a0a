FLOW_GDS := build/flow/results/asap7/lovsa_ctrl/base/6_final.gds
FLOW_INPUTS := $(RTL_SOURCES) rtl/rtl.mk flow/config.mk flow/fastroute.tcl flow/constraint.sdc flow/synth_canonicalize.tcl flow/run.sh
FLOW_PLOT := doc/plots/flow_layout.png

# the klayout module lives in the EDA tools' own Python
FLOW_PYTHON ?= $(PYTHON_EXE)

.PHONY: flow flow-plot

# the flow bench: the whole flow from the RTL, then violations and slacks
flow: setup
	$(PY) flow/bench.py

$(FLOW_GDS): $(FLOW_INPUTS)
	@mkdir -p build
	flow/run.sh > build/flow.log 2>&1 || { tail -30 build/flow.log; exit 1; }

flow-plot: $(FLOW_GDS)
	@test -n "$(FLOW_PYTHON)" || { echo "flow-plot: PYTHON_EXE is not set"; exit 1; }
	$(FLOW_PYTHON) flow/plot_layout.py $(FLOW_GDS) $(FLOW_PLOT)
