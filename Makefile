# ----------------------------------------------------------------------------
# Makefile    builds, tests and signs off the receiver lane
# ----------------------------------------------------------------------------

PYTHON  ?= python3
XSCHEM  ?= xschem
BUILD   := build
CELLS   := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLIST := $(addprefix $(BUILD)/xschem/,$(addsuffix .spice,$(CELLS)))

export TMPDIR ?= /tmp

.PHONY: all netlists check lane lane-short lane-long model model-short model-long logic startup-vcm xcc-sweep signoff clean

all: netlists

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

check: netlists
	$(PYTHON) -m pytest -q

lane: lane-short lane-long

lane-short lane-long: lane-%: netlists
	$(PYTHON) model/lane.py --channel $* --plot doc/eye_$*.png

model: model-short model-long

model-short model-long: model-%: netlists
	$(PYTHON) model/model_bench.py --channel $*

logic:
	$(PYTHON) tb/logic_bench.py

startup-vcm: $(BUILD)/xschem/rx_term.spice
	@mkdir -p $(BUILD)/startup
	SPICE_USERINIT_DIR=$(abspath $(BUILD)/startup) $(PYTHON) -c "from model import spice; spice.write_spiceinit('$(BUILD)/startup')"
	SPICE_USERINIT_DIR=$(abspath $(BUILD)/startup) ngspice -b benches/startup_vcm.sp | grep -E "^vcm_at"

xcc-sweep: netlists
	$(PYTHON) model/xcc_sweep.py

signoff: netlists
	signoff run signoff/lane.toml

clean:
	rm -rf $(BUILD)
