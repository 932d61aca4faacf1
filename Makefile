# lawsaw: the two commands of the README.
#   make sim    the oscillator at typical: figures and the start-up plot (build/startup.png)
#   make test   installs the Python packages, runs the measurement tests and the sign-off
# The sign-off command `signoff`, ngspice 45 and the IHP SG13G2 kit ($PDK_ROOT) are the machine's.

CONFIG  := signoff/lawsaw.toml
FLOW_OUT := build/flow/results/ihp-sg13g2/lawsaw_ctrl/base
PYTHON  ?= python3
VENV    := build/venv
PY      := $(VENV)/bin/python
export PATH := $(abspath $(VENV))/bin:$(PATH)
# cores for the `signoff sim` runs below, e.g. make schematic-loop SIM_J="-j 3" (default: signoff's)
SIM_J   ?=

.PHONY: sim osc test deps pytest layout layout-png ctrl extracted signoff loopgain schematic-loop results plots model clean

$(VENV)/.done: requirements.txt
	$(PYTHON) -m venv $(VENV)
	$(PY) -m pip install --no-cache-dir --quiet -r requirements.txt
	touch $@

deps: $(VENV)/.done

# The main job: the oscillator at tt on the extracted core and bias, no mismatch, at the frequency
# bench's converged step (the analog loop with the logic's input load, so the logic's flow is not
# needed; about 2.5 minutes), with its plot. The whole IP with its logic at transistor level is the
# osc bench (about 15 minutes): `make osc`.
sim: deps layout extracted
	LAWSAW_PLOT=1 signoff sim $(CONFIG) frequency --corner tt --samples 0
	cp build/signoff/lawsaw.sim.frequency/spec/frequency/tt/startup.png build/startup.png
	@echo "plot: build/startup.png"

# The whole IP from the supply ramp with its logic at transistor level, at tt, with its plot.
osc: deps layout extracted ctrl
	LAWSAW_PLOT=1 signoff sim $(CONFIG) osc --corner tt --samples 0
	cp build/signoff/lawsaw.sim.osc/spec/osc/tt/startup.png build/osc_startup.png
	@echo "plot: build/osc_startup.png"

# One more while designing: the broken loop at tt with its per-stage table.
loopgain: deps layout extracted ctrl
	signoff sim $(CONFIG) loopgain --corner tt --samples 0

# The control logic through OpenROAD-flow-scripts on ihp-sg13g2 (flow/config.mk), all under
# build/flow, never committed: netlist, layout and the netlist with supplies (write_cdl).
# build/ctrl/lawsaw_ctrl.sp is that netlist for ngspice (tools/ctrl_netlist.py), the top's lawsaw_ctrl.
ctrl: build/ctrl/lawsaw_ctrl.sp
$(FLOW_OUT)/6_final.cdl: rtl/lawsaw_ctrl.sv $(wildcard flow/*)
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(abspath build/flow) NUM_CORES=2 finish $(abspath $(FLOW_OUT))/6_final.cdl
build/ctrl/lawsaw_ctrl.sp: $(FLOW_OUT)/6_final.cdl tools/ctrl_netlist.py
	mkdir -p build/ctrl
	python3 tools/ctrl_netlist.py $< $@

# The drawn cells' extraction that the top's benches simulate: Magic's (signoff extract, after the
# cell's own configuration), each transistor's fingers merged into one device (tools/merge_fingers.py).
extracted: layout
	signoff extract signoff/lawsaw_core.toml lawsaw_core
	signoff extract signoff/lawsaw_bias.toml lawsaw_bias
	for c in lawsaw_core lawsaw_bias; do \
	  python3 tools/merge_fingers.py build/extracted/$$c.spice build/extracted/$$c.merged.spice || exit 1; \
	done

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

# The four sign-off runs are independent (each its own folder under build/signoff/) and run at
# once: the three small ones share the machine with the top's long transients instead of
# delaying them (CI's 40 minutes); each run's output is printed whole when it ends.
SIGNOFF_RUNS = lawsaw_core lawsaw_bias lawsaw_ctrl $(basename $(notdir $(CONFIG)))

signoff: deps layout extracted ctrl
	$(MAKE) -j4 --output-sync=target $(addprefix signoff-,$(SIGNOFF_RUNS))

signoff-%:
	signoff run signoff/$*.toml

test: pytest signoff

# The loop rows on the schematic netlists, as the rows run them: the rows' seven corners, each at
# the rows' two supplies (their at, 1.08 and 1.32 V), 30 samples each; kept beside the sign-off
# run's extracted figures in the README's table. The runs are kept even when a row is missed (the
# table shows each figure, the verdicts are signoff's), and the target then fails with signoff's status.
schematic-loop: deps ctrl
	signoff sim $(CONFIG) loopgain --samples 30 --schematic $(SIM_J); status=$$?; \
	rm -rf build/schematic-loop && cp -r build/signoff/lawsaw.sim.loopgain/spec build/schematic-loop; \
	exit $$status

# The model's fit, model/fit.json (committed, generated): loopgain, drive and noise runs on the
# extracted core and bias at the four corners (signoff/lawsaw_fit.toml), then the fit.
model: deps layout extracted ctrl
	$(PY) model/fit.py

# The datasheet's loop-gain plot from one loopgain run a corner and supply (extracted, no
# mismatch): the loop rows' seven corners at their two supplies, in one signoff run. The plot is
# drawn from whatever runs measured (a missing one is plot_loop's error), then signoff's status.
plots: deps layout extracted ctrl
	signoff sim $(CONFIG) loopgain --samples 0 --at vdd=1.08,1.32 $(SIM_J); status=$$?; \
	$(PY) tools/plot_loop.py build/signoff/lawsaw.sim.loopgain/spec docs/loopgain_corners.png && \
	exit $$status

# The README's and the datasheet's tables of results, from the last sign-off run's logs (tools/results.py).
results:
	python3 tools/results.py --schematic build/schematic-loop README.md docs/datasheet.md

clean:
	rm -rf build
