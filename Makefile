# BRUME build and test entry points
PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: setup test short signoff bench-times plots clean

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore \
	    numpy numba cocotb pytest matplotlib

test: short signoff bench-times

short:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/brume.toml

bench-times:
	$(PYTHON) benches/bench_times.py build/signoff/brume

plots:
	$(PYTHON) doc/plots.py

clean:
	rm -rf build sim_build
