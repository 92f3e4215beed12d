PYTHON ?= python3
CELLS := lna_core lna_passive lna_match lna_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
BENCHES := ac noise sparam tone pulse model wake logic
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all deps netlists model typical check test signoff plots datasheet clean

all: deps netlists model layout typical

deps:
	@$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@for tool in xschem ngspice magic openvaf signoff yosys iverilog vvp tclsh; do \
	  command -v $$tool >/dev/null || { echo "missing tool: $$tool"; exit 1; }; done
	@mkdir -p $(HOME)/.xschem

netlists: $(NETLISTS) build/seq/lna_seq.spice

# xschem finds the project's own symbols only from the schematic's folder
build/xschem/%.spice: xschem/%.sch xschem/coil.sym xschem/xschemrc
	@mkdir -p $(@D)
	cd xschem && $(XSCHEM) -o ../build/xschem $*.sch >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt line"; exit 1; }
	@! grep -q 'IS MISSING' $@ || { echo "$@: missing symbol"; exit 1; }

# SEQUENCER
# The gate-level netlist, as kit standard cells, for the decks that simulate
# the sequencer in ngspice
build/seq/lna_seq.v: rtl/lna_seq.sv scripts/synth_seq.tcl
	@mkdir -p $(@D)
	@rm -f $@
	yosys -q -l build/seq/yosys.log -c scripts/synth_seq.tcl

build/seq/lna_seq.spice: build/seq/lna_seq.v scripts/verilog_spice.py
	$(PYTHON) scripts/verilog_spice.py $< -o $@

# the logic bench and reset test in Icarus, as signoff runs them
.PHONY: logic
logic:
	tclsh tb/logic.tcl

model: build/model/lna.osdi

build/model/lna.osdi: model/lna.va
	@mkdir -p $(@D)
	openvaf $< -o $@

# one call, so the benches run side by side and the first run takes about as
# long as the wake bench
typical: netlists model layout
	signoff sim signoff/lna.toml $(BENCHES) --corner tt $(if $(JOBS),-j $(JOBS))

check: deps netlists test signoff

test:
	$(PYTHON) -m pytest -q tests

signoff: netlists model layout touchstone
	@status=0; for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# TOUCHSTONE FILES
# signoff sim leaves each run in SPARAM_RUNS/CORNER. Every file is removed
# first, so a failed run leaves no older file in its place.
SPARAM_RUNS := build/signoff/lna.sim.sparam/spec/sparam

.PHONY: touchstone
touchstone: netlists layout
	@mkdir -p build/sparam
	@rm -f build/sparam/*.s2p
	@corners=$$($(PYTHON) measure/touchstone.py signoff/lna.toml --corners) || exit 1; \
	for corner in $$corners; do \
	  rm -f $(SPARAM_RUNS)/$$corner/sparam.dat; \
	  signoff sim signoff/lna.toml sparam --corner $$corner || exit 1; \
	  $(PYTHON) measure/touchstone.py signoff/lna.toml $$corner $(SPARAM_RUNS)/$$corner/sparam.dat \
	    -o build/sparam/lna_$$corner.s2p || { rm -f build/sparam/lna_$$corner.s2p; exit 1; }; \
	done

# reads the last signoff run of signoff/lna.toml, and the built core
plots: layout-plot datasheet
	$(PYTHON) doc/plot_response.py
	$(PYTHON) doc/plot_wake.py

# datasheet tables and plots, from the last signoff run of signoff/lna.toml
datasheet: matplotlib
	$(PYTHON) doc/datasheet.py

.PHONY: matplotlib
matplotlib:
	@$(PYTHON) -c 'import matplotlib' 2>/dev/null || $(PYTHON) -m pip install -q matplotlib

clean:
	rm -rf build

# Magic writes rppd without EXTBlock, so KLayout adds it to the finished GDS
.PHONY: layout layout-plot
layout: build/layout/lna_core.gds build/layout/lna_buffer.gds

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -f $@ || { echo "$@: not written, see build/layout/$*.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout-plot: layout
	$(PYTHON_EXE) doc/plot_layout.py lna_core
	$(PYTHON_EXE) doc/plot_layout.py lna_buffer

# CORNER CROSSINGS
# signoff sim runs the benches at the corners that scripts/crossings.toml adds,
# outside CI, and doc/crossings.rst is written from what it printed. signoff
# exits 1 when a row misses at a crossing (power is judged there too), so the
# page script is what stops on a bench that did not run.
CROSSINGS := slow_hot,ss_hot_wcs_wcs,ss_hot_bcs_wcs,tt_hot_typ_typ,ff_hot_wcs_wcs,ff_hot_bcs_bcs,ff_hot_high,ss_cold_wcs_bcs
WAKE_CROSSINGS := ff_hot_high,dvdd_low,dvdd_high

.PHONY: crossings
crossings: netlists layout
	@mkdir -p build/crossings
	-signoff sim scripts/crossings.toml ac noise sparam tone --corner $(CROSSINGS) --samples 0 -j 4 \
	  --out build/crossings/benches > build/crossings/benches.log
	-signoff sim scripts/crossings.toml wake --corner $(WAKE_CROSSINGS) --samples 0 -j 3 \
	  --out build/crossings/wake > build/crossings/wake.log
	tclsh scripts/crossings_page.tcl build/crossings/benches.log build/crossings/wake.log > build/crossings/crossings.rst
	cp build/crossings/crossings.rst doc/crossings.rst

# noise figure against the cancellation ratio, schematic core at tt, outside CI
.PHONY: cancellation
cancellation: netlists layout matplotlib
	PYTHON=$(PYTHON) tclsh scripts/cancellation.tcl
	$(PYTHON) doc/plot_cancellation.py

# model bench at every corner, core extracted, outside CI
.PHONY: linearity sweeps
linearity: netlists model layout
	PYTHON=$(PYTHON) tclsh scripts/linearity.tcl linearity

sweeps: netlists model layout matplotlib
	PYTHON=$(PYTHON) tclsh scripts/linearity.tcl sweeps
