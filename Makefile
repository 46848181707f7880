# Kakvolt: typical-corner benches, tests and sign-off
# A missed row only shows in the table; a bench that gives no figure fails the target.
SHELL := /bin/bash

CONFIG := signoff/kakvolt.toml
BENCHES := trim_span trim_tc psrr loop_core loop_buf loop_rail leakage idd startup supply_step
PYTHON ?= python3
# KLayout's Python, with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlist layout extracted layout-plot test guesses curvature crossings clean

all: netlist extracted
	@failed=""; \
	for bench in $(BENCHES); do \
		rm -rf build/signoff/kakvolt.sim.$$bench; \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0; \
		table=build/signoff/kakvolt.sim.$$bench/spec/table.md; \
		if [ ! -s $$table ] || grep -q 'not measured' $$table; then failed="$$failed $$bench"; fi; \
	done; \
	echo; echo "Typical corner (kv_core extracted, the other cells from their netlists):"; \
	for bench in $(BENCHES); do tail -n +3 build/signoff/kakvolt.sim.$$bench/spec/table.md 2>/dev/null; done; \
	awk -F, '$$1 == "vref_mid" { printf "VREF at 27 C, mid code: %s V\n", $$3 } \
		$$1 == "vref_trimmed" { printf "VREF at 27 C, trimmed: %s V\n", $$3 }' \
		build/signoff/kakvolt.sim.trim_span/spec/values.csv build/signoff/kakvolt.sim.trim_tc/spec/values.csv 2>/dev/null; \
	if [ -n "$$failed" ]; then echo "Benches that did not run:$$failed"; exit 1; fi

netlist:
	$(PYTHON) cells/gen_units.py

test: netlist extracted
	$(PYTHON) -m pytest -q tests
	@echo "Open items (signoff/pending):"; cat signoff/pending
	@for config in signoff/*.toml; do \
		case $$config in *.limits.toml) continue;; esac; \
		mkdir -p build; signoff run $$config | tee build/signoff-$$(basename $$config .toml).log; \
		status=$${PIPESTATUS[0]}; \
		tail -n 1 build/signoff-$$(basename $$config .toml).log | grep -q '^SIGNOFF \(PASS\|OPEN\)' || exit 1; \
		[ $$status -eq 0 ] || exit $$status; \
	done

layout: build/gds/kv_core.gds

build/gds/kv_core.gds: layout/kv_core.py
	@if [ -z "$(KLAYOUT_PYTHON)" ]; then \
		echo "make layout: no Python with the klayout module; set PYTHON_EXE or KLAYOUT_PYTHON" >&2; \
		exit 1; \
	fi
	$(KLAYOUT_PYTHON) layout/kv_core.py

# the project's copy of signoff's extraction of the drawn core (layout/own_extraction.py)
extracted: build/extracted/kv_core_own.spice

build/extracted/kv_core_own.spice: build/gds/kv_core.gds cells/kv_core.spice layout/own_extraction.py
	rm -f build/extracted/kv_core.spice
	signoff extract signoff/kv_core.toml kv_core
	$(PYTHON) layout/own_extraction.py build/extracted/kv_core.spice $@

# DC guesses from a settled power-up at each corner, with the idd deck's list of nets and the
# script that starts every npn unit off, both from the cells and the extraction (benches/op_guess.py)
guesses: netlist extracted
	$(PYTHON) benches/op_guess.py --off
	$(PYTHON) benches/op_guess.py --nets
	$(PYTHON) benches/op_guess.py

layout-plot: layout
	$(PYTHON) layout/plot_kv_core.py

# A crossing's miss is written into doc/crossings.rst as a listed miss, so the run's own
# verdict does not stop the target; a run that leaves no report does.
crossings: netlist extracted
	-signoff run crossings/kakvolt_crossings.toml
	$(PYTHON) crossings/report.py

curvature:
	$(PYTHON) benches/curvature.py

clean:
	rm -rf build
