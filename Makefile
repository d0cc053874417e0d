###########################################################################
# Makefile: main job and tests of feint
###########################################################################

SHELL   := /bin/bash
TCLSH   ?= tclsh
SIGNOFF ?= signoff
CORNER  ?= tt

.PHONY: run check tests expfit flow signoff pending clean

# Main job, with its pulse report
run: expfit
	@started=$$(date +%s); \
	./bin/feint flows/first_release.tcl || exit 1; \
	./bin/report_pulse $(CORNER) $$(( $$(date +%s) - started )) \
	    "\`make run\` on commit $$(git describe --always --dirty 2>/dev/null || echo unknown) with FEINT_JOBS=$${FEINT_JOBS:-$$(nproc)}" \
	    build/reports/pulse_report_$(CORNER).md

# Test command
check: tests flow signoff pending

tests: expfit
	$(TCLSH) tests/all.tcl

# Exp-channel extension
EXPFIT_DIR  := build/lib/expfit
TCL_INCLUDE ?= /usr/include/tcl8.6

expfit: $(EXPFIT_DIR)/expfit.so $(EXPFIT_DIR)/pkgIndex.tcl

$(EXPFIT_DIR)/expfit.so: src/expfit.c
	mkdir -p $(EXPFIT_DIR)
	gcc -O2 -fPIC -shared -Wall -Wextra -DUSE_TCL_STUBS -I$(TCL_INCLUDE) -o $@ $< -ltclstub8.6 -lm

$(EXPFIT_DIR)/pkgIndex.tcl: src/pkgIndex.tcl.in
	mkdir -p $(EXPFIT_DIR)
	cp $< $@

# CI's fixed sample from an empty build
flow:
	rm -rf build
	$(MAKE) expfit
	./bin/feint flows/ci.tcl

signoff:
	$(SIGNOFF) run signoff/feint.toml 2>&1 | tee build/signoff.txt; \
	status=$${PIPESTATUS[0]}; \
	last=$$(tail -n 1 build/signoff.txt); \
	case "$$last" in "SIGNOFF FAIL"*|"SIGNOFF ERROR"*) exit 1;; esac; \
	exit $$status

pending:
	@echo "=== signoff/pending"
	@cat signoff/pending
	./bin/check_pending signoff/pending build/reports/misses_$(CORNER).txt build/reports/misses_pulse_$(CORNER).txt

clean:
	rm -rf build
