PYTHON ?= python3
CONFIG := signoff/vasseg.toml

.PHONY: all tables test buck blocks signoff times settling clean

all: tables

tables:
	$(PYTHON) vasseg/tables.py

test:
	$(PYTHON) -m pip install -q -r requirements.txt
	$(PYTHON) -m pytest -q tests

buck:
	signoff sim $(CONFIG) buck --corner tt

# Block benches at tt, run by hand while designing
blocks:
	for bench in ls sup dtg unit; do ngspice -b benches/$$bench.sp | grep ' = ' || exit 1; done

signoff:
	signoff run $(CONFIG)

times:
	$(PYTHON) -m vasseg.bench_times

# Light load at code 001 with 5 and with 400 periods before the window (design review R1)
settling:
	$(PYTHON) -m vasseg.lightload --dir build/settling/5 --codes 001 --settle 5
	$(PYTHON) -m vasseg.lightload --dir build/settling/400 --codes 001 --settle 400

clean:
	rm -rf build
