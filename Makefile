# ----------------------------------------------------------------------------
# Makefile    builds, tests and signs off the receiver lane
# ----------------------------------------------------------------------------

PYTHON     ?= python3
PYTHON_EXE ?= /opt/eda/bin/python3
JOBS       ?= 2
XSCHEM     ?= xschem
BUILD      := build
CELLS      := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST    := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

export TMPDIR ?= /tmp

.PHONY: all requirements netlists check lane lane-short lane-long model model-short model-long logic flow startup-vcm xcc-startup xcc-sweep xcc-technique start-polarity crossings offset margin-scan training-trace loss-sweep signoff clean

all: netlists

# ----------------------------------------------------------------------------
# Python packages
# ----------------------------------------------------------------------------
# Installs requirements.txt into the Python that runs the benches when one of
# its packages is missing, so make lane and make check set up a new machine.

requirements:
	@$(PYTHON) -c "import importlib.util, sys; sys.exit(any(importlib.util.find_spec(name) is None for name in sys.argv[1:]))" \
	  $$(sed -e 's/[ <>=!~;[].*//' -e '/^#/d' -e '/^$$/d' requirements.txt) || \
	  $(PYTHON) -m pip install -q -r requirements.txt

# ----------------------------------------------------------------------------
# Leaf cells
# ----------------------------------------------------------------------------
# xschem needs $HOME/.xschem, and several netlisters started together need
# undo kept in memory.

netlists: $(NETLIST)

$(BUILD)/xschem/%.spice: xschem/%.sch $(wildcard xschem/*.sym) xschem/xschemrc
	@mkdir -p $(@D) $${HOME:-/root}/.xschem
	$(XSCHEM) --rcfile xschem/xschemrc --tcl 'set undo_type memory; set lvs_netlist 1' -n -s -q -x -o $(abspath $(@D)) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

# ----------------------------------------------------------------------------
# Tests and benches
# ----------------------------------------------------------------------------

check: netlists requirements
	$(PYTHON) -m pytest -q

lane: lane-short lane-long

lane-short lane-long: lane-%: netlists requirements
	$(PYTHON) benches/lane.py --channel $* --plot doc/eye_$*.png

model: model-short model-long

model-short model-long: model-%: netlists requirements
	$(PYTHON) benches/model_bench.py --channel $*

logic: requirements
	$(PYTHON) tb/logic_bench.py

# The logic through the stock OpenROAD flow in build/flow, and a picture of
# the routed layout (klayout's Python module).

flow: requirements
	$(PYTHON) flow/run.py
	$(PYTHON_EXE) flow/plot.py

# Start-up of vcm_ref from discharged host capacitors at each locked corner.
# The run fails unless ngspice printed a settling time with no error and the
# end of the run lies inside the 10 mV window.

startup-vcm: $(BUILD)/xschem/rx_term.spice requirements
	@for corner in tt ss ff; do \
	  folder=$(abspath $(BUILD)/startup/$$corner); \
	  mkdir -p $$folder && cp $(BUILD)/xschem/rx_term.spice $$folder/cells.spice && \
	  $(PYTHON) -c "import sys; from benches import spice; spice.write_spiceinit(sys.argv[1]); \
	    open(sys.argv[1] + '/header.spice', 'w').write(spice.header(sys.argv[2]))" $$folder $$corner || exit 1; \
	  (cd $$folder && SPICE_USERINIT_DIR=$$folder ngspice -b $(abspath benches/startup_vcm.sp) > run.log 2>&1) || \
	    { echo "startup-vcm: ngspice failed at $$corner, see $$folder/run.log"; exit 1; }; \
	  if grep -qiE "^\s*(error|fatal)|aborted|failed" $$folder/run.log; then \
	    echo "startup-vcm: errors at $$corner, see $$folder/run.log"; exit 1; fi; \
	  settle=$$(sed -n 's/^vcm_settle_us = \([0-9.eE+-]*\)$$/\1/p' $$folder/run.log); \
	  final=$$(sed -n 's/^vcm_final_v = \([0-9.eE+-]*\)$$/\1/p' $$folder/run.log); \
	  left=$$(sed -n 's/^vcm_end_error_mv = \([0-9.eE+-]*\)$$/\1/p' $$folder/run.log); \
	  if [ -z "$$settle" ] || [ -z "$$final" ] || [ -z "$$left" ]; then \
	    echo "startup-vcm: no settling time at $$corner, see $$folder/run.log"; exit 1; fi; \
	  awk -v left=$$left 'BEGIN { exit !(left < 10) }' || \
	    { echo "startup-vcm: vcm_ref still $$left mV off at the end of the run at $$corner"; exit 1; }; \
	  echo "$$corner: vcm_ref $$final V, within 10 mV from $$settle us on"; \
	done

# Start-up of the gain stage's slow common-mode loop from a discharged
# integrator at ss and ff. The run fails unless ngspice printed a settling
# time with no error and the end of the run lies within 2 mV of the level.

xcc-startup: $(BUILD)/xschem/xcc_amp.spice $(BUILD)/xschem/dfe_summer.spice requirements
	@for corner in ss ff; do \
	  folder=$(abspath $(BUILD)/xcc/startup/$$corner); \
	  mkdir -p $$folder && cat $(BUILD)/xschem/xcc_amp.spice $(BUILD)/xschem/dfe_summer.spice > $$folder/cells.spice && \
	  $(PYTHON) -c "import sys; from benches import spice; spice.write_spiceinit(sys.argv[1]); \
	    open(sys.argv[1] + '/header.spice', 'w').write(spice.header(sys.argv[2]))" $$folder $$corner || exit 1; \
	  (cd $$folder && SPICE_USERINIT_DIR=$$folder ngspice -b $(abspath benches/xcc_startup.sp) > run.log 2>&1) || \
	    { echo "xcc-startup: ngspice failed at $$corner, see $$folder/run.log"; exit 1; }; \
	  if grep -qiE "^\s*(error|fatal)|aborted|failed" $$folder/run.log; then \
	    echo "xcc-startup: errors at $$corner, see $$folder/run.log"; exit 1; fi; \
	  settle=$$(sed -n 's/^cm_settle_ns = \([0-9.eE+-]*\)$$/\1/p' $$folder/run.log); \
	  periods=$$(sed -n 's/^cm_settle_ui = \([0-9.eE+-]*\)$$/\1/p' $$folder/run.log); \
	  final=$$(sed -n 's/^cm_final_mv = \([0-9.eE+-]*\)$$/\1/p' $$folder/run.log); \
	  left=$$(sed -n 's/^cm_end_error_mv = \([0-9.eE+-]*\)$$/\1/p' $$folder/run.log); \
	  if [ -z "$$settle" ] || [ -z "$$periods" ] || [ -z "$$final" ] || [ -z "$$left" ]; then \
	    echo "xcc-startup: no settling time at $$corner, see $$folder/run.log"; exit 1; fi; \
	  awk -v left=$$left 'BEGIN { exit !(left < 2) }' || \
	    { echo "xcc-startup: output CM still $$left mV off at the end of the run at $$corner"; exit 1; }; \
	  echo "$$corner: output CM $$final mV, within 2 mV from $$settle ns ($$periods UI) on"; \
	done

xcc-sweep: netlists requirements
	$(PYTHON) benches/xcc_sweep.py --jobs $(JOBS)

xcc-technique: netlists requirements
	$(PYTHON) benches/xcc_technique.py

# Short benches and lanes at the crossed corners that the ranges allow;
# results go to build/crossings/results.rst.

crossings: netlists requirements
	$(PYTHON) benches/crossings.py -j $(JOBS)

# Slicer offsets over 16 fixed mismatch seeds at each locked corner, one
# transient a seed, about 300 CPU s and 3 minutes a corner with two
# ngspice runs side by side.

offset: netlists requirements
	@for corner in tt ss ff; do \
	  SIGNOFF_CORNER=$$corner $(PYTHON) benches/offset.py --folder $(abspath $(BUILD)/offset/$$corner) || exit 1; \
	done

# Review R6: the lane trained at tt starting on a one and on a zero, 150 UI
# each; both must give the same error count with the pads centred.

start-polarity: netlists requirements
	$(PYTHON) benches/start_polarity.py --channel long --corner tt
	$(PYTHON) benches/start_polarity.py --channel short --corner tt

# Model margin and bathtub against sampling phase at ss, both modes, on
# trained codes (doc/margin_scan.png).

margin-scan: netlists requirements
	$(PYTHON) benches/margin_scan.py --corner ss

# Codes of one RTL training against the model at tt on the long channel
# (doc/training_trace.png).

training-trace: netlists requirements
	$(PYTHON) benches/training_trace.py --corner tt --channel long

# Training and model margins from 2 to 40 dB at 6 GHz, and on the long route
# twice in series, in both modes at tt
# and ss (doc/loss_sweep.png), about 11 CPU minutes a corner with JOBS
# points at once.

loss-sweep: netlists requirements
	$(PYTHON) benches/loss_sweep.py --corner tt ss --jobs $(JOBS)

signoff: netlists requirements
	signoff run signoff/lane.toml

clean:
	rm -rf $(BUILD)
