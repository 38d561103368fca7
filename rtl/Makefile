BUILD    := build
CASES    := ../tests/cases
TB       := ../tests/rtl/track_tb.sv
SOURCES  := pemtick_track.sv
COSIM    := $(BUILD)/pemtick_track_cosim.vvp

.PHONY: all cosim test tb smoke lint clean

all: cosim

cosim: $(COSIM)

# The wrapper comes first so that the core inherits its timescale.
$(COSIM): pemtick_track_cosim.sv $(SOURCES) | $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s pemtick_track_cosim -o $@ pemtick_track_cosim.sv $(SOURCES)

$(BUILD)/track_tb.vvp: $(TB) pemtick_track_cosim.sv $(SOURCES) | $(BUILD)
	iverilog -g2012 -Wall -Wno-timescale -s track_tb -o $@ $(TB) $(SOURCES) pemtick_track_cosim.sv

$(BUILD):
	mkdir -p $@

test: lint tb smoke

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

lint:
	verilator --lint-only -Wall --top-module pemtick_track_cosim pemtick_track_cosim.sv $(SOURCES)
	yosys -q -p "read_slang $(SOURCES); synth -top pemtick_track; select -assert-none t:\$$dlatch t:\$$_DLATCH*"

clean:
	rm -rf $(BUILD)
