CELLS := bias lnta preselect mixer ota cmfb tia_fb lo_div lo_drv atest_mux mode_buf
NETLISTS := $(CELLS:%=build/netlist/%.spice)
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/dabris.toml
CORE_CONFIG := signoff/preselect.toml
GDS := build/gds/preselect.gds
EXTRACTED := build/extracted/preselect_merged.spice
VENV := build/venv
PYPACKAGES := numpy scipy scikit-rf pytest matplotlib
# ngspice runs at once: the clean-clone run of af3586b at four used 315 CPU-minutes against 313 at
# eight for 519ca37, and 92 min of wall time against 50, so eight (doc/failures/cpu_budget.rst)
JOBS ?= 8

# the benches' post scripts run python3 from PATH, so the project's environment goes first
export PATH := $(CURDIR)/$(VENV)/bin:$(PATH)

.PHONY: all netlists layout extracted model area setup test signoff check typical clean

all: netlists ctrl model layout extracted

include ctrl.mk
include records.mk

setup: $(VENV)/ok

$(VENV)/ok:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --no-cache-dir -q $(PYPACKAGES)
	touch $@

netlists: $(NETLISTS)

# xschem needs a writable ~/.xschem, and parallel runs exit 1 without the memory undo
# subcells drawn once in xschem/ are found through the user library path
build/netlist/%.spice: xschem/%.sch $(wildcard xschem/*.sym) $(filter-out $(CELLS:%=xschem/%.sch),$(wildcard xschem/*.sch))
	@mkdir -p build/netlist build/xschem-home/.xschem
	HOME=$(CURDIR)/build/xschem-home PDK=ihp-sg13g2 XSCHEM_USER_LIBRARY_PATH=$(CURDIR)/xschem xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' -o $(CURDIR)/build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "xschem wrote no subcircuit $* into $@"; rm -f $@; exit 1; }

# the behavioural model under verilator, run by the model bench and the records; it is never
# synthesised, so its combinational blocks of real variables may read as latches
MODEL := build/model/model_main

model: $(MODEL)

$(MODEL): model/dabris_model.sv model/model_main.sv
	@mkdir -p build/model
	verilator --binary -Wall -Wno-UNUSEDSIGNAL -Wno-LATCH --top-module model_main -Mdir build/model/obj -o ../model_main $^ > build/model/verilator.log
	@test -x $@ || { echo "verilator wrote no $@; see build/model/verilator.log"; exit 1; }

# the kit's klayout python, with its compiled files kept out of the kit
layout: $(GDS)

$(GDS): layout/preselect.py
	@test -n "$(PYTHON_EXE)" || { echo "PYTHON_EXE must name a python with the klayout module"; exit 1; }
	@mkdir -p $(dir $@)
	PYTHONPYCACHEPREFIX=$(CURDIR)/build/pycache $(PYTHON_EXE) layout/preselect.py $@

# Magic's netlist of the core, its parallel fingers and units merged for the receiver benches
extracted: $(EXTRACTED)

$(EXTRACTED): $(GDS) build/netlist/preselect.spice dabris/reduce.py | setup
	signoff extract $(CORE_CONFIG) preselect
	python3 -m dabris.reduce build/extracted/preselect.spice $@

doc/preselect_layout.png: $(GDS) layout/png.py
	klayout -zz -r layout/png.py -rd gds=$(GDS) -rd png=$@

test: setup netlists ctrl model layout extracted
	python3 -m pytest -q tests

typical: setup netlists ctrl model layout extracted
	@echo "typical: rx_twotone, the whole receiver with the extracted core at tt (200 ns, tones at LO+10 and LO+30 MHz), takes about 5 minutes on one core of this machine"
	python3 -m dabris.typical $(CONFIG) rx_twotone

signoff: setup netlists ctrl model layout extracted
	signoff run -j $(JOBS) $(CORE_CONFIG)
	signoff run -j $(JOBS) $(CONFIG)

# what CI runs: unit tests, then the core's sign-off and the receiver's, then the open items
check: test
	signoff run -j $(JOBS) $(CORE_CONFIG)
	signoff run -j $(JOBS) $(CONFIG)
	@echo "open items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build

# the drawn core's area and an estimate for the cells that are not drawn, under the kit's python
area: netlists layout
	$(PYTHON_EXE) dabris/area.py build/netlist $(GDS)
