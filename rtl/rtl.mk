RTL_SOURCES := \
	rtl/lovsa_pkg.sv \
	rtl/lovsa_reset_sync.sv \
	rtl/lovsa_lost_sync.sv \
	rtl/lovsa_gray_counters.sv \
	rtl/lovsa_watchdog.sv \
	rtl/lovsa_capture.sv \
	rtl/lovsa_divider.sv \
	rtl/lovsa_kpd_table.sv \
	rtl/lovsa_sequencer.sv \
	rtl/lovsa_regs.sv \
	rtl/lovsa_ctrl.sv
RTL_COSIM_WRAPPER := rtl/lovsa_cosim.v
RTL_BUILD := build/rtl
RTL_COSIM_BUILD := build/cosim
RTL_SMOKE_BENCH := tests/logic/lovsa_smoke_tb.sv

# vlnggen sits among the scripts of the ngspice installation that is on the path
RTL_NGSPICE := $(shell command -v ngspice 2>/dev/null)
RTL_VLNGGEN := $(if $(RTL_NGSPICE),$(abspath $(dir $(RTL_NGSPICE))../share/ngspice/scripts/vlnggen))

.PHONY: rtl cosim logic-smoke logic-reset logic-handover

rtl: $(RTL_BUILD)/lint.log $(RTL_BUILD)/synth.log cosim

# lint of the logic and of the d_cosim wrapper
$(RTL_BUILD)/lint.log: $(RTL_SOURCES) $(RTL_COSIM_WRAPPER)
	@mkdir -p $(RTL_BUILD)
	verilator --lint-only -Wall --top-module lovsa_ctrl $(RTL_SOURCES) > $@.part 2>&1 \
		|| { cat $@.part; exit 1; }
	verilator --lint-only -Wall --timescale 1ps/1ps --top-module lovsa_cosim $(RTL_SOURCES) \
		$(RTL_COSIM_WRAPPER) >> $@.part 2>&1 || { cat $@.part; exit 1; }
	mv $@.part $@

# synthesis check, failing on latches, combinational loops and other netlist problems
$(RTL_BUILD)/synth.log: $(RTL_SOURCES)
	@mkdir -p $(RTL_BUILD)
	TMPDIR=/tmp yosys -q -l $@.part -p "read_slang $(RTL_SOURCES) --top lovsa_ctrl; \
		synth -top lovsa_ctrl; check -assert; select -assert-none t:\$$dlatch* t:\$$_DLATCH*; \
		tee -o $(RTL_BUILD)/synth_stat.txt stat" > /dev/null || { tail -30 $@.part; exit 1; }
	mv $@.part $@
	@grep -E '^ +[0-9]+ cells$$' $(RTL_BUILD)/synth_stat.txt | tail -1 | sed 's/^ */lovsa_ctrl: /'

# shared library for d_cosim, named after the wrapper
cosim: $(RTL_COSIM_BUILD)/lovsa_cosim.so

$(RTL_COSIM_BUILD)/lovsa_cosim.so: $(RTL_SOURCES) $(RTL_COSIM_WRAPPER)
	@test -n "$(RTL_NGSPICE)" || { echo "cosim: ngspice is not on the path"; exit 1; }
	@test -f "$(RTL_VLNGGEN)" || { echo "cosim: vlnggen not found at $(RTL_VLNGGEN)"; exit 1; }
	rm -rf $(RTL_COSIM_BUILD)
	mkdir -p $(RTL_COSIM_BUILD)
	cd $(RTL_COSIM_BUILD) && ngspice -- $(RTL_VLNGGEN) --top-module lovsa_cosim --timescale 1ps/1ps \
		$(abspath $(RTL_SOURCES) $(RTL_COSIM_WRAPPER)) > vlnggen.log 2>&1 || true
	@test -f $@ || { tail -30 $(RTL_COSIM_BUILD)/vlnggen.log; echo "cosim: vlnggen did not build $@"; exit 1; }
	@test "$$(grep -o 'dout_[a-z]*,[0-9]*,[0-9]*' $(RTL_COSIM_BUILD)/lovsa_cosim_obj_dir/outputs.h | tr '\n' ' ')" \
		= "dout_high,16,0 dout_low,16,0 " \
		|| { rm -f $@; echo "cosim: output ports of the wrapper not in the expected order"; exit 1; }

# own smoke test of the sequence around an ideal ring; ZERODLY is off because the stand-in's ring
# period is worked out at run time and is never zero
logic-smoke: $(RTL_SOURCES) $(RTL_SMOKE_BENCH)
	@mkdir -p $(RTL_BUILD)
	rm -rf $(RTL_BUILD)/smoke
	verilator --binary --timing --timescale 1ps/1fs -Wno-ZERODLY --top-module lovsa_smoke_tb \
		--Mdir $(RTL_BUILD)/smoke -o lovsa_smoke $(RTL_SOURCES) $(RTL_SMOKE_BENCH) \
		> $(RTL_BUILD)/smoke_build.log 2>&1 || { tail -30 $(RTL_BUILD)/smoke_build.log; exit 1; }
	$(RTL_BUILD)/smoke/lovsa_smoke > $(RTL_BUILD)/smoke.log 2>&1; status=$$?; \
		grep -v '^- ' $(RTL_BUILD)/smoke.log; exit $$status

# reset test in Icarus
logic-reset:
	benches/logic_reset.sh

# the logic bench's handover edge-count cases alone, the sequencer in Icarus with its first count placed
logic-handover: setup
	$(PY) benches/logic.py --strict handover_edge_count
