# lawsaw: the two commands of the README.
#   make sim    the oscillator at typical: figures and the start-up plot (build/startup.png)
#   make test   installs the Python packages, runs the measurement tests and the sign-off
# The sign-off command `signoff`, ngspice 45 and the IHP SG13G2 kit ($PDK_ROOT) are the machine's.

CONFIG  := signoff/lawsaw.toml
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sim test deps pytest signoff loopgain results clean

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/.done

# The main job: the oscillator at tt, no mismatch, with its plot.
sim: deps
	LAWSAW_PLOT=1 signoff sim $(CONFIG) osc --corner tt --samples 0
	cp build/signoff/lawsaw.sim.osc/spec/osc/tt/startup.png build/startup.png
	@echo "plot: build/startup.png"

# One more while designing: the broken loop at tt with its per-stage table.
loopgain: deps
	signoff sim $(CONFIG) loopgain --corner tt --samples 0

pytest: deps
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff: deps
	signoff run $(CONFIG)

test: pytest signoff

# The README's table of results, from the last sign-off run's logs (tools/results.py).
results:
	python3 tools/results.py README.md

clean:
	rm -rf build
