PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/vasseg.toml

.PHONY: all tables test buck blocks signoff times settling crossings codestep layout layout-plot extract model model-sweep datasheet clean

all: tables layout extract model

tables:
	$(PYTHON) vasseg/tables.py

test: model
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

buck: extract
	signoff sim $(CONFIG) buck --corner tt

# Block benches at tt, run by hand while designing
blocks:
	for bench in ls sup dtg zcd unit; do ngspice -b benches/$$bench.sp | grep ' = ' || exit 1; done

signoff: all
	signoff run $(CONFIG)

# Run and process minutes of every bench of the last sign-off runs, the stage's and the blocks'
SPEC_FOLDERS ?= $(wildcard build/signoff/vasseg/spec build/signoff/vasseg_*/spec)
times:
	$(PYTHON) -m vasseg.bench_times $(SPEC_FOLDERS)

# Light load at code 001 with 5 and with 400 periods before the window (design review R1)
settling:
	$(PYTHON) -m vasseg.lightload --dir build/settling/5 --codes 001 --settle 5
	$(PYTHON) -m vasseg.lightload --dir build/settling/400 --codes 001 --settle 400

# Block benches at the crossings outside the corners, written to doc/crossings.rst
crossings:
	$(PYTHON) -m vasseg.crossings

# Code steps 111 to 001 and back while switching, tt, 100 mA
codestep:
	mkdir -p build/codestep
	cp .spiceinit build/codestep/
	cd build/codestep && ngspice -b ../../benches/codestep.sp > codestep.log 2>&1
	! grep -i -e error -e failed build/codestep/codestep.log
	grep -E '^(runt|overlap): |^[a-z_0-9]+ = ' build/codestep/codestep.log
	grep -q '^overlap_ns = ' build/codestep/codestep.log

# Layout of every drawn block into build/gds (needs gdstk), and the unit's picture (KLayout's Python)
layout:
	$(PYTHON) layout/vasseg_layout.py

# Magic's netlist of the unit, one device a finger, merged into multi-finger devices for the stage
extract: layout
	signoff extract signoff/vasseg_unit.toml vasseg_unit
	$(PYTHON) -m vasseg.merge build/extracted/vasseg_unit.spice -o build/extracted/vasseg_unit_merged.spice

layout-plot: layout
	$(PYTHON_EXE) layout/plot_layout.py build/gds/vasseg_unit.gds doc/vasseg_unit_layout.png

# Real-number model of the stage, built with Verilator into build/model/vasseg_model
model:
	mkdir -p build/model
	verilator --binary -O3 -fno-life --top-module vasseg_model_tb -Mdir build/model/obj -o ../vasseg_model model/vasseg_model.sv model/vasseg_model_tb.sv

# Model efficiency from 1 to 100 mA for the seven codes, with transistor spot checks
model-sweep: model extract
	$(PYTHON) -m vasseg.model_sweep

# Datasheet tables and plots from a sign-off run and the model sweep, for example
# make datasheet RUN="CI of commit 1234567" SIGNOFF_OUT=/path/to/clone/build/signoff
SIGNOFF_OUT ?= build/signoff
datasheet:
	test -n "$(RUN)" || { echo 'make datasheet: name the sign-off run, RUN="CI of commit ..."' >&2; exit 1; }
	$(PYTHON) -m vasseg.datasheet --run "$(RUN)" --values $(SIGNOFF_OUT)/vasseg/spec/values.csv

clean:
	rm -rf build
