PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/lovsa.toml
CORNER ?= tt
LOOP_RUN := build/signoff/lovsa.sim.loop/spec/loop/$(CORNER)

.PHONY: all setup test kpd-table model-crossings loop step-plot tuning-plot noise-plot blocks bringup signoff wires2x wires2x-report crossings clean rtl model

all: setup rtl model

include $(wildcard rtl/rtl.mk model/model.mk flow/flow.mk)

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PY) -m pytest -q tests

# signoff sim exits 1 when a row of the loop bench is not met, so its verdict is printed and the plot
# is made from whatever transient the bench left; a bench that ran no loop leaves no lock.csv
loop: setup cosim model
	@echo "loop bench at $(CORNER): block measurements and the model's cold start, then the closed transistor loop"
	@echo "until it settles and a small phase step inside the same run; 15 to 26 CPU-minutes"
	@echo "progress and figures: $(LOOP_RUN)/command.log (each run's deck and log lie beside it)"
	benches/watch.sh $(LOOP_RUN)/command.log signoff sim $(CONFIG) loop --corner $(CORNER) \
		|| echo "signoff sim: some row of the loop bench is not met or not measured"
	$(PY) benches/plot_lock.py $(LOOP_RUN)/lock.csv doc/plots/lock_transient_$(CORNER).png

# the small-step responses of the loop bench's last runs, one panel a corner that has one
STEP_RUNS = $(wildcard build/signoff/lovsa.sim.loop/spec/loop/tt build/signoff/lovsa.sim.loop/spec/loop/ss build/signoff/lovsa.sim.loop/spec/loop/ff)
step-plot: setup
	$(PY) benches/plot_step.py doc/plots/step_response.png $(STEP_RUNS)

# tuning curves and the fine path at 6, 7 and 8 GHz, one panel a corner that has an oscillator bench run
TUNING_RUNS = $(wildcard build/signoff/lovsa.sim.osc/spec/osc/tt build/signoff/lovsa.sim.osc/spec/osc/ss build/signoff/lovsa.sim.osc/spec/osc/ff)
tuning-plot: setup
	$(PY) benches/plot_tuning.py doc/plots/tuning_curves.png $(TUNING_RUNS)

# phase noise by source at the slow corner, from the budget of the last model bench run there
NOISE_RUN := build/signoff/lovsa.sim.model/spec/model/ss
noise-plot: setup
	$(PY) noise/draw.py $(NOISE_RUN)/noise_worst.csv doc/plots/phase_noise_ss.png

# every block testbench at one corner
blocks:
	benches/blocks.sh $(CORNER)

# every block testbench at tt, ss, ff and the four crossings, JOBS runs at a time
JOBS ?= 1
crossings:
	benches/crossings.sh $(JOBS)

# the model bench at the slow-cold and fast-hot crossings, which the detector-gain table was not fitted on
model-crossings: setup model
	benches/model_crossings.sh

# the logic's detector-gain table from the sampler testbench at tt, ss and ff
KPD_REFERENCE ?= 0.525
kpd-table: setup
	CORNERS="tt ss ff" DECKS=sspd benches/crossings.sh 3 build/kpd
	$(PY) benches/kpd_table.py build/kpd --reference $(KPD_REFERENCE)

# loop with the listed blocks behavioural, for example BEH=ring,pump
BEH ?= none
bringup: setup
	benches/bringup.sh build/bringup/$(subst $(comma),-,$(BEH)) $(BEH)

comma := ,

signoff: setup
	signoff run $(CONFIG)

WIRES_1X := signoff run $(CONFIG)
WIRES_2X := signoff run $(CONFIG) -D wires=2x

# every run empties build/signoff/lovsa, so each run's values are copied aside before the next one; a run
# that ends in SIGNOFF FAIL still leaves them, and a run that leaves none stops make at the copy
wires2x: setup
	$(WIRES_1X) || true
	mkdir -p build/wires/1x && cp build/signoff/lovsa/spec/values.csv build/wires/1x/values.csv
	$(WIRES_2X) || true
	mkdir -p build/wires/2x && cp build/signoff/lovsa/spec/values.csv build/wires/2x/values.csv
	$(MAKE) wires2x-report

wires2x-report: setup
	$(PY) benches/wires2x_report.py --config $(CONFIG) \
		--normal build/wires/1x/values.csv --normal-command "$(WIRES_1X)" \
		--doubled build/wires/2x/values.csv --doubled-command "$(WIRES_2X)" --out doc/wires2x.rst

clean:
	rm -rf build
