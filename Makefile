PYTHON ?= python3
CELLS := lna_core lna_passive lna_match lna_buffer
NETLISTS := $(CELLS:%=build/xschem/%.spice)
SWEEP_CONFIGS := signoff/crossings.toml signoff/linearity.toml signoff/cancellation.toml
CONFIGS := $(filter-out %.limits.toml $(SWEEP_CONFIGS),$(wildcard signoff/*.toml))
BENCHES := ac noise sparam tone pulse blocker model wake logic flow
XSCHEM := xschem -n -s -q -x --rcfile xschemrc --tcl 'set top_is_subckt 1; set undo_type memory'
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
PYTHON_EXE ?= python3

.PHONY: all deps netlists model typical check test signoff plots datasheet clean

all: deps netlists model layout typical

deps:
	@$(PYTHON) -c 'import pytest, numpy' 2>/dev/null || $(PYTHON) -m pip install -q -r requirements.txt
	@for tool in xschem ngspice magic openvaf signoff yosys openroad iverilog vvp tclsh; do \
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
# The kit's stock OpenROAD flow synthesises, places and routes the sequencer,
# and its routed netlist, as kit standard cells, goes into the decks that
# simulate the sequencer in ngspice.
FLOW_HOME ?= /opt/orfs/flow
FLOW_CONFIG := flow/lna_seq/config.mk
FLOW_FILES := $(FLOW_CONFIG) $(wildcard flow/lna_seq/*.tcl flow/lna_seq/*.sdc) rtl/lna_seq.sv
FLOW_RESULTS := build/flow/results/ihp-sg13g2/lna_seq/base
FLOW_CORES ?= 2

.PHONY: flow
flow: $(FLOW_RESULTS)/6_final.v

$(FLOW_RESULTS)/6_final.v: $(FLOW_FILES)
	tclsh scripts/flow.tcl $(FLOW_HOME) $(CURDIR)/$(FLOW_CONFIG) $(CURDIR)/build/flow $(FLOW_CORES)

# lna_rx connects the sequencer by position
build/seq/lna_seq.spice: $(FLOW_RESULTS)/6_final.v scripts/verilog_spice.py
	$(PYTHON) scripts/verilog_spice.py $< --ports clk rst_n en on fast bypass ready -o $@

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

# the sweep configurations are only read here, never run
test:
	$(PYTHON) -m pytest -q tests
	@for config in $(SWEEP_CONFIGS); do signoff validate $$config || exit 1; done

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
	$(PYTHON) measure/group_delay.py signoff/lna.toml build/sparam -o build/sparam/datasheet_ranging.rst

# group delay and both input reflections, from the committed Touchstone files
.PHONY: ranging
ranging:
	$(PYTHON) measure/group_delay.py signoff/lna.toml doc/sparam -o doc/datasheet_ranging.rst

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

build/layout/%.gds: layout/%.tcl layout/draw.tcl layout/extblock.py
	@mkdir -p $(@D)
	@rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl </dev/null >build/layout/$*.log 2>&1
	@test -f $@ || { echo "$@: not written, see build/layout/$*.log"; exit 1; }
	$(PYTHON_EXE) layout/extblock.py $@

layout-plot: layout
	$(PYTHON_EXE) doc/plot_layout.py lna_core
	$(PYTHON_EXE) doc/plot_layout.py lna_buffer

# SWEEPS AND CORNER CROSSINGS
# signoff sim runs these outside CI, on configurations that include
# signoff/lna.toml and add corners or rows without a limit, and each page is
# written from its run folder. Its exit status is kept in FOLDER.rc, and the
# page script stops on a bench that gave no values. A row missed at a crossing
# or at a sweep point fails no target, since the specification does not judge
# it there, but a miss of the model bench at a locked corner does.
SWEEP_JOBS ?= 4
CROSSINGS := slow_hot,ss_hot_wcs_wcs,ss_hot_bcs_wcs,tt_hot_typ_typ,ff_hot_wcs_wcs,ff_hot_bcs_bcs,ff_hot_high,ss_cold_wcs_bcs
WAKE_CROSSINGS := ff_hot_high,dvdd_low,dvdd_high
CORNERS :=
CANCELLATION_CORNER := tt
R1_LENGTHS := 1.4u,1.75u,2.1u,2.45u,2.6u,2.8u,3.5u,4.2u,4.9u,5.6u
SIM := signoff sim --samples 0 -j $(SWEEP_JOBS)
TREE := git describe --always --dirty --abbrev=7

.PHONY: crossings linearity sweeps cancellation
crossings: netlists layout
	@mkdir -p build/crossings
	$(TREE) > build/crossings/benches.tree
	$(SIM) signoff/crossings.toml ac noise sparam tone --corner $(CROSSINGS) \
	  --out build/crossings/benches > build/crossings/benches.log; echo $$? > build/crossings/benches.rc
	$(if $(WAKE_CROSSINGS),$(TREE) > build/crossings/wake.tree)
	$(if $(WAKE_CROSSINGS),$(SIM) signoff/crossings.toml wake --corner $(WAKE_CROSSINGS) \
	  --out build/crossings/wake > build/crossings/wake.log; echo $$? > build/crossings/wake.rc)
	$(PYTHON) doc/run_pages.py crossings build/crossings/benches:ac,noise,sparam,tone \
	  $(if $(WAKE_CROSSINGS),build/crossings/wake:wake)

# CORNERS empty runs every corner of the configuration
linearity: netlists model layout
	@mkdir -p build/linearity
	$(TREE) > build/linearity/run.tree
	env -u MODEL_SWEEP MODEL_TWO_TONE=every $(SIM) signoff/linearity.toml model $(if $(CORNERS),--corner $(CORNERS)) \
	  --out build/linearity/run > build/linearity/run.log; echo $$? > build/linearity/run.rc
	$(PYTHON) doc/run_pages.py linearity build/linearity/run
	@exit $$(cat build/linearity/run.rc)

sweeps: netlists model layout matplotlib
	@mkdir -p build/sweeps
	$(TREE) > build/sweeps/run.tree
	env -u MODEL_TWO_TONE MODEL_SWEEP=band $(SIM) signoff/lna.toml model $(if $(CORNERS),--corner $(CORNERS)) \
	  --out build/sweeps/run > build/sweeps/run.log; echo $$? > build/sweeps/run.rc
	$(PYTHON) doc/run_pages.py sweeps build/sweeps/run
	$(PYTHON) doc/plot_model_sweeps.py --run "make sweeps, $$(cat build/sweeps/run.tree)"
	@exit $$(cat build/sweeps/run.rc)

# The cancellation bench reads the core's devices by their schematic names.
cancellation: netlists layout matplotlib
	@mkdir -p build/cancellation
	$(TREE) > build/cancellation/run.tree
	$(SIM) signoff/cancellation.toml noise ac cancellation --corner $(CANCELLATION_CORNER) --schematic \
	  --at r1_length=$(R1_LENGTHS) --out build/cancellation/run > build/cancellation/run.log; \
	  echo $$? > build/cancellation/run.rc
	$(PYTHON) doc/run_pages.py cancellation build/cancellation/run
	$(PYTHON) doc/plot_cancellation.py
