# BRUME build and test entry points
PYTHON ?= python3
export PYTHONDONTWRITEBYTECODE = 1

.PHONY: setup test short signoff plots crossings clean

setup:
	$(PYTHON) -m pip install --quiet --root-user-action=ignore \
	    numpy numba cocotb pytest matplotlib

# The verdict stays the last line: bench times are printed ahead of it.
test: short
	@mkdir -p build
	@status=0; signoff run signoff/brume.toml > build/signoff.log 2>&1 || status=$$?; \
	    head -n -1 build/signoff.log; \
	    $(PYTHON) benches/bench_times.py build/signoff/brume || true; \
	    tail -n 1 build/signoff.log; \
	    exit $$status

short:
	$(PYTHON) -m pytest -q tests

signoff:
	signoff run signoff/brume.toml

plots:
	$(PYTHON) doc/plots.py --stage build/signoff/brume/spec/model/tt/params/stage.json \
	    --helper build/signoff/brume/spec/model/tt/params/helper.json \
	    --startup build/signoff/brume/spec/startup/ff/startup.txt

# outside CI: each block's shortest bench at the corner crossings, into doc/crossings.md
crossings:
	$(PYTHON) benches/crossings.py

clean:
	rm -rf build sim_build
