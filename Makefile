PYTHON ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
CONFIG := signoff/vasseg.toml

.PHONY: all tables test buck blocks signoff times settling crossings codestep layout layout-plot extract clean

all: tables layout extract

tables:
	$(PYTHON) vasseg/tables.py

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

buck: extract
	signoff sim $(CONFIG) buck --corner tt

# Block benches at tt, run by hand while designing
blocks:
	for bench in ls sup dtg unit; do ngspice -b benches/$$bench.sp | grep ' = ' || exit 1; done

signoff: all
	signoff run $(CONFIG)

times:
	$(PYTHON) -m vasseg.bench_times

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

clean:
	rm -rf build
