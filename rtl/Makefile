BUILD    := build
CASES    := ../tests/cases
TB       := ../tests/rtl/track_tb.sv
SOURCES  := pemtick_track.sv
COSIM    := $(BUILD)/pemtick_track_cosim.vvp

# Control logic, package first
CTRL_SOURCES := pemtick_pkg.sv pemtick_muldiv.sv pemtick_lock_detect.sv pemtick_tracking.sv \
                pemtick_lost_reference.sv pemtick_band_search.sv pemtick_code_store.sv \
                pemtick_registers.sv pemtick_wake.sv pemtick_sequencer.sv pemtick_ctrl.sv
CTRL_COSIM   := $(BUILD)/pemtick_ctrl_cosim.vvp
IVERILOG     := iverilog -g2012 -Wall -Wno-timescale

.PHONY: all cosim test tb smoke reset ctrl lint clean

all: cosim

cosim: $(COSIM) $(CTRL_COSIM)

# The wrapper comes first so that the core inherits its timescale.
$(COSIM): pemtick_track_cosim.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -s pemtick_track_cosim -o $@ pemtick_track_cosim.sv $(SOURCES)

$(CTRL_COSIM): pemtick_ctrl_cosim.sv $(CTRL_SOURCES) | $(BUILD)
	$(IVERILOG) -s pemtick_ctrl_cosim -o $@ pemtick_ctrl_cosim.sv $(CTRL_SOURCES)

$(BUILD)/track_tb.vvp: $(TB) pemtick_track_cosim.sv $(SOURCES) | $(BUILD)
	$(IVERILOG) -s track_tb -o $@ $(TB) $(SOURCES) pemtick_track_cosim.sv

$(BUILD)/reset_tb.vvp: ../tests/rtl/reset_tb.sv pemtick_ctrl_cosim.sv $(CTRL_SOURCES) | $(BUILD)
	$(IVERILOG) -s reset_tb -o $@ ../tests/rtl/reset_tb.sv $(CTRL_SOURCES) pemtick_ctrl_cosim.sv

$(BUILD)/ctrl_tb.vvp: ../tests/rtl/ctrl_tb.sv pemtick_ctrl_cosim.sv $(CTRL_SOURCES) | $(BUILD)
	$(IVERILOG) -s ctrl_tb -o $@ $(CTRL_SOURCES) ../tests/rtl/ctrl_tb.sv pemtick_ctrl_cosim.sv

$(BUILD):
	mkdir -p $@

test: lint tb smoke reset ctrl

tb: $(BUILD)/track_tb.vvp
	vvp -n $< > $(BUILD)/track_tb.log; status=$$?; cat $(BUILD)/track_tb.log; \
	test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/track_tb.log

# The deck holds sign 0 and mag 2 from 20 ns, so 300 ns gives 25 align steps
# of 16 codes and 2 fine steps of 10.
smoke: $(COSIM)
	(cd $(CASES) && ngspice -b cosim_smoke.sp) > $(BUILD)/cosim_smoke.log 2>&1; status=$$?; \
	grep -E '^(fine|align|skips|undefined) = ' $(BUILD)/cosim_smoke.log > $(BUILD)/cosim_smoke.values; \
	cat $(BUILD)/cosim_smoke.values; \
	test $$status -eq 0 || { echo "ngspice failed"; exit 1; }; \
	for line in "fine = 1480" "align = 37" "skips = 3" "undefined = 0"; do \
		grep -qx "$$line" $(BUILD)/cosim_smoke.values || { echo "smoke deck: expected '$$line'"; exit 1; }; \
	done

# Prints unknown_outputs = N. Any N is a result; a run that cannot count fails.
reset: $(BUILD)/reset_tb.vvp
	vvp -n $< > $(BUILD)/reset_tb.log; status=$$?; cat $(BUILD)/reset_tb.log; \
	test $$status -eq 0 && test $$(grep -Ec '^unknown_outputs = [0-9]+$$' $(BUILD)/reset_tb.log) -eq 1

ctrl: $(BUILD)/ctrl_tb.vvp
	vvp -n $< > $(BUILD)/ctrl_tb.log; status=$$?; cat $(BUILD)/ctrl_tb.log; \
	test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/ctrl_tb.log

lint:
	verilator --lint-only -Wall --top-module pemtick_track_cosim pemtick_track_cosim.sv $(SOURCES)
	yosys -q -p "read_slang $(SOURCES); synth -top pemtick_track; select -assert-none t:\$$dlatch t:\$$_DLATCH*"
	verilator --lint-only -Wall --top-module pemtick_ctrl_cosim pemtick_ctrl_cosim.sv $(CTRL_SOURCES)
	yosys -q -p "read_slang $(CTRL_SOURCES); synth -top pemtick_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH*"

clean:
	rm -rf $(BUILD)
