PYTHON ?= python3
VENV := .venv
PY := $(VENV)/bin/python
CONFIG := signoff/lovsa.toml
CORNER ?= tt
LOOP_RUN := build/signoff/lovsa.sim.loop/spec/loop/$(CORNER)

.PHONY: all setup test loop step-plot blocks bringup signoff wires2x clean rtl model

all: setup rtl model

include $(wildcard rtl/rtl.mk model/model.mk)

setup: $(VENV)/.installed

$(VENV)/.installed: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

test: setup
	$(PY) -m pytest -q tests

# signoff sim exits 1 while a row of the loop bench is still pending, so its verdict is printed and the
# plot is made from whatever transient the bench left; a bench that ran no loop leaves no lock.csv
loop: setup
	signoff sim $(CONFIG) loop --corner $(CORNER) || echo "signoff sim: some row of the loop bench is not met or not measured"
	$(PY) benches/plot_lock.py $(LOOP_RUN)/lock.csv doc/plots/lock_transient_$(CORNER).png

# the small-step responses of the loop bench's last runs, one panel a corner that has one
STEP_RUNS = $(wildcard build/signoff/lovsa.sim.loop/spec/loop/tt build/signoff/lovsa.sim.loop/spec/loop/ss build/signoff/lovsa.sim.loop/spec/loop/ff)
step-plot: setup
	$(PY) benches/plot_step.py doc/plots/step_response.png $(STEP_RUNS)

# every block testbench at one corner
blocks:
	benches/blocks.sh $(CORNER)

# loop with the listed blocks behavioural, for example BEH=ring,pump
BEH ?= none
bringup: setup
	benches/bringup.sh build/bringup/$(subst $(comma),-,$(BEH)) $(BEH)

comma := ,

signoff: setup
	signoff run $(CONFIG)

wires2x: setup
	signoff run $(CONFIG) -D wires=2x

clean:
	rm -rf build
