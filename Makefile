# Kakvolt: typical-corner benches, tests and sign-off
SHELL := /bin/bash

CONFIG := signoff/kakvolt.toml
BENCHES := trim_span trim_tc psrr loop_core loop_buf idd startup
PYTHON ?= python3
# KLayout's Python, with the klayout module
KLAYOUT_PYTHON ?= $(PYTHON_EXE)

.PHONY: all netlist layout layout-plot test curvature clean

all: netlist
	@for bench in $(BENCHES); do \
		signoff sim $(CONFIG) $$bench --corner tt --samples 0 || exit 1; \
	done

netlist:
	$(PYTHON) cells/gen_units.py

test: netlist layout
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
	$(KLAYOUT_PYTHON) layout/kv_core.py

layout-plot: layout
	$(PYTHON) layout/plot_kv_core.py

curvature:
	$(PYTHON) benches/curvature.py

clean:
	rm -rf build
