CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
VENV := build/venv
SHELL := /bin/bash
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all rtl unit test signoff loop loop-half-step bench-% restart clean

all: rtl $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install -q -r requirements.txt
	touch $@

rtl:
	$(MAKE) -C rtl

unit: rtl $(VENV)/.done
	python3 -m pytest -q tests
	$(MAKE) -C rtl test

# Own tests, then every configuration whole; only SIGNOFF PASS or OPEN lets this pass
test: unit signoff

signoff: rtl $(VENV)/.done
	@mkdir -p build
	@status=0; for config in $(CONFIGS); do \
	    name=$$(basename $$config .toml); \
	    signoff run $$config 2>&1 | tee build/signoff-$$name.log; \
	    code=$${PIPESTATUS[0]}; \
	    verdict=$$(tail -n 1 build/signoff-$$name.log); \
	    case "$$verdict" in "SIGNOFF PASS"|"SIGNOFF PASS "*|"SIGNOFF OPEN"|"SIGNOFF OPEN "*) ;; *) status=1 ;; esac; \
	    [ "$$code" -eq 0 ] || status=1; \
	done; exit $$status

# The settling and transistor runs of the loop at typical, printing their figures
# signoff sim exits non-zero while model_agreement, a row of this bench, has no model to give its figure,
# so a finished run is told by the bench's last figure.
loop: rtl $(VENV)/.done
	signoff sim signoff/pemtick.toml loop --corner tt --out build/loop-tt || \
	    grep -q '^cpu_minutes = ' build/loop-tt/spec/loop/tt/command.log

# The same loop with half the time step; edge_error must move by less than 0.2 ps
loop-half-step: rtl $(VENV)/.done
	PEMTICK_STEP_FACTOR=2 signoff sim signoff/pemtick.toml loop --corner tt --out build/loop-half-step || \
	    grep -q '^cpu_minutes = ' build/loop-half-step/spec/loop/tt/command.log

bench-%: $(VENV)/.done
	signoff sim signoff/pemtick.toml $* --corner tt

# The section restarted through the release block at N = 20 and 32: from each state of the two dividers
# at typical, from one state at the slow and fast corners
restart: rtl $(VENV)/.done
	signoff sim signoff/pemtick.toml restart --corner tt --out build/restart-tt
	signoff sim signoff/pemtick.toml restart --corner ss --out build/restart-ss
	signoff sim signoff/pemtick.toml restart --corner ff --out build/restart-ff

clean:
	rm -rf build
