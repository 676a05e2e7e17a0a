MODEL_DIR := build/model
MODEL_BIN := $(MODEL_DIR)/lovsa_model
MODEL_JOBS ?= 2

# packages ahead of the modules that import them
MODEL_SOURCES := model/lovsa_params.sv model/lovsa_events.sv \
	$(filter-out model/lovsa_params.sv model/lovsa_events.sv,$(sort $(wildcard model/*.sv)))
MODEL_RTL := $(wildcard rtl/lovsa_pkg.sv) $(filter-out rtl/lovsa_pkg.sv,$(sort $(wildcard rtl/*.sv)))

# the list is rewritten only when a source is added or removed, so that a removal also rebuilds
MODEL_LIST := $(MODEL_DIR)/sources.txt
MODEL_LIST_TEXT := $(MODEL_SOURCES) $(MODEL_RTL)
ifneq ($(MODEL_LIST_TEXT),$(shell cat $(MODEL_LIST) 2>/dev/null))
$(shell mkdir -p $(MODEL_DIR) && echo '$(MODEL_LIST_TEXT)' > $(MODEL_LIST))
endif

MODEL_VERILATOR := verilator --binary --timing -O3 --top-module lovsa_model --timescale 1ps/1fs \
	--sched-zero-delay -Wno-fatal -Wno-lint -Wno-style \
	-MAKEFLAGS OPT_FAST=-O2 -MAKEFLAGS OPT_SLOW=-O1 -MAKEFLAGS OPT_GLOBAL=-O2 -j $(MODEL_JOBS)

model: $(MODEL_BIN)

$(MODEL_BIN): $(MODEL_SOURCES) $(MODEL_RTL) $(MODEL_LIST) model/model.mk
	@test -e rtl/lovsa_ctrl.sv || { echo "model: rtl/lovsa_ctrl.sv is missing"; exit 1; }
	$(MODEL_VERILATOR) --Mdir $(MODEL_DIR)/obj -o $(abspath $@) $(MODEL_SOURCES) $(MODEL_RTL)
