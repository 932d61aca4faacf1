# lawsaw: the two commands of the README.
#   make sim    the oscillator at typical: figures and the start-up plot (build/startup.png)
#   make test   installs the Python packages, runs the measurement tests and the sign-off
# The sign-off command `signoff`, ngspice 45 and the IHP SG13G2 kit ($PDK_ROOT) are the machine's.

CONFIG  := signoff/lawsaw.toml
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)

.PHONY: sim test deps pytest layout layout-png signoff loopgain schematic-loop results clean

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/.done

# The main job: the oscillator at tt, no mismatch, with its plot.
sim: deps layout
	LAWSAW_PLOT=1 signoff sim $(CONFIG) osc --corner tt --samples 0
	cp build/signoff/lawsaw.sim.osc/spec/osc/tt/startup.png build/startup.png
	@echo "plot: build/startup.png"

# One more while designing: the broken loop at tt with its per-stage table.
loopgain: deps
	signoff sim $(CONFIG) loopgain --corner tt --samples 0

# The drawn cells (lawsaw_core, lawsaw_bias) as GDS under build/layout/, never committed.
KLAYOUT_ENV := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
layout:
	$(KLAYOUT_ENV) klayout -zz -r layout/draw.py

# The small PNGs of the drawn cells in docs/ (committed; made from the GDS above).
layout-png: layout
	for c in lawsaw_core lawsaw_bias; do \
	  $(KLAYOUT_ENV) klayout -zz -rd gds=build/layout/$$c.gds -rd png=docs/layout_$$c.png -r layout/render.py; \
	done

pytest: deps
	$(PY) -m pytest -q -p no:cacheprovider tests

signoff: deps layout
	signoff run signoff/lawsaw_core.toml
	signoff run signoff/lawsaw_bias.toml
	signoff run $(CONFIG)

test: pytest signoff

# The loop rows on the schematic netlists (30 samples at each corner), kept beside the sign-off
# run's extracted figures in the README's table.
schematic-loop: deps
	signoff sim $(CONFIG) loopgain --samples 30 --schematic
	rm -rf build/schematic-loop && cp -r build/signoff/lawsaw.sim.loopgain/spec build/schematic-loop

# The README's table of results, from the last sign-off run's logs (tools/results.py).
results:
	python3 tools/results.py --schematic build/schematic-loop README.md

clean:
	rm -rf build
