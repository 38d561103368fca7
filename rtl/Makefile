BUILD    := build
CASES    := ../tests/cases

# Control logic, package first
CTRL_SOURCES := pemtick_pkg.sv pemtick_muldiv.sv pemtick_lock_detect.sv pemtick_tracking.sv \
                pemtick_lost_reference.sv pemtick_band_search.sv pemtick_code_store.sv \
                pemtick_registers.sv pemtick_wake.sv pemtick_sequencer.sv pemtick_ctrl.sv
CTRL_SHARED  := $(BUILD)/pemtick_ctrl_cosim.so
IVERILOG     := iverilog -g2012 -Wall -Wno-timescale

.PHONY: all cosim test smoke reset ctrl lint clean

all: cosim

cosim: $(CTRL_SHARED)

# The control logic for the loop decks is a Verilator model, because d_cosim with Icarus stops advancing
# on it at the first time point. ngspice's vlnggen script converts and compiles it, and the shared
# library is linked here, because the script's own status check skips that step.
$(CTRL_SHARED): pemtick_ctrl_spice.sv pemtick_ctrl_cosim.sv $(CTRL_SOURCES) | $(BUILD)
	rm -rf $(BUILD)/ctrl_cosim
	mkdir -p $(BUILD)/ctrl_cosim
	cd $(BUILD)/ctrl_cosim && ngspice -- vlnggen --timescale 1ps/1ps -Wno-TIMESCALEMOD --top-module pemtick_ctrl_spice \
		$(addprefix $(CURDIR)/,pemtick_ctrl_spice.sv pemtick_ctrl_cosim.sv $(CTRL_SOURCES)) > vlnggen.log 2>&1
	objects=$$(ls -d $(BUILD)/ctrl_cosim/*obj_dir) && test -f $$objects/Vlng__ALL.a && \
		g++ --shared $$objects/verilator_shim.o $$objects/verilated.o $$objects/verilated_threads.o \
		$$objects/Vlng__ALL.a -pthread -o $@ && \
		cat $$objects/inputs.h $$objects/outputs.h | grep '^VL_DATA' > $(BUILD)/pemtick_ctrl_ports.txt

$(BUILD)/reset_tb.vvp: ../tests/rtl/reset_tb.sv pemtick_ctrl_cosim.sv $(CTRL_SOURCES) | $(BUILD)
	$(IVERILOG) -s reset_tb -o $@ ../tests/rtl/reset_tb.sv $(CTRL_SOURCES) pemtick_ctrl_cosim.sv

$(BUILD)/ctrl_tb.vvp: ../tests/rtl/ctrl_tb.sv pemtick_ctrl_cosim.sv $(CTRL_SOURCES) | $(BUILD)
	$(IVERILOG) -s ctrl_tb -o $@ $(CTRL_SOURCES) ../tests/rtl/ctrl_tb.sv pemtick_ctrl_cosim.sv

$(BUILD):
	mkdir -p $@

test: lint smoke reset ctrl

# Preset straps and a reading held half a stage late: align climbs a code a
# reading from the fourth cycle, lock and the gate follow four zero readings,
# and tracking skips once in eight cycles.
smoke: $(CTRL_SHARED)
	(cd $(CASES) && ngspice -b ctrl_smoke.sp) > $(BUILD)/ctrl_smoke.log 2>&1; status=$$?; \
	grep -E '^(fine|align|locked|gate|skips|undefined) = ' $(BUILD)/ctrl_smoke.log > $(BUILD)/ctrl_smoke.values; \
	cat $(BUILD)/ctrl_smoke.values; \
	test $$status -eq 0 || { echo "ngspice failed"; exit 1; }; \
	for line in "fine = 987" "align = 214" "locked = 1" "gate = 1" "skips = 2" "undefined = 0"; do \
		grep -qx "$$line" $(BUILD)/ctrl_smoke.values || { echo "control smoke deck: expected '$$line'"; exit 1; }; \
	done

# Prints unknown_outputs = N. Any N is a result; a run that cannot count fails.
reset: $(BUILD)/reset_tb.vvp
	vvp -n $< > $(BUILD)/reset_tb.log; status=$$?; cat $(BUILD)/reset_tb.log; \
	test $$status -eq 0 && test $$(grep -Ec '^unknown_outputs = [0-9]+$$' $(BUILD)/reset_tb.log) -eq 1

ctrl: $(BUILD)/ctrl_tb.vvp
	vvp -n $< > $(BUILD)/ctrl_tb.log; status=$$?; cat $(BUILD)/ctrl_tb.log; \
	test $$status -eq 0 && grep -Eq '^[0-9]+ passed, 0 failed$$' $(BUILD)/ctrl_tb.log

lint:
	verilator --lint-only -Wall --top-module pemtick_ctrl_cosim pemtick_ctrl_cosim.sv $(CTRL_SOURCES)
	verilator --lint-only -Wall --top-module pemtick_ctrl_spice pemtick_ctrl_spice.sv pemtick_ctrl_cosim.sv $(CTRL_SOURCES)
	yosys -q -p "read_slang $(CTRL_SOURCES); synth -top pemtick_ctrl; select -assert-none t:\$$dlatch t:\$$_DLATCH*"

clean:
	rm -rf $(BUILD)
