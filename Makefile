# ginger-ramp

SHELL := /bin/bash
CORNER ?= tt_3v3_27
CONFIG := signoff/tac.toml
COSIM := build/cosim/tac_fsm_cosim.so
CORE_GDS := build/core/tac_integrator.gds
CORE_NETLIST := build/extracted/tac_integrator_merged.spice
PYTHON ?= python3
JOBS ?= 2

.PHONY: all setup cosim tb inl reset abort fullscale stab wake noise pd pd_novddd rx dac idle test signoff shortest armsetup calsettle crossed plots
.PHONY: core core-plot extract model logic pnr clean

all: cosim

# install the tools a fresh machine lacks
setup:
	bash scripts/setup.sh

# state machine as a Verilator library for d_cosim
cosim: $(COSIM)

$(COSIM): logic/tac_fsm.sv logic/tac_fsm_cosim.v
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen ../../logic/tac_fsm_cosim.v ../../logic/tac_fsm.sv > vlnggen.log 2>&1 \
		|| { tail -20 vlnggen.log; exit 1; }
	test -f $(COSIM) || { tail -20 build/cosim/vlnggen.log; exit 1; }

# one bench at one corner
tb: $(COSIM) $(CORE_NETLIST)
	signoff sim $(CONFIG) tb --corner $(CORNER)

inl reset abort fullscale stab wake noise pd pd_novddd rx dac idle: $(CORE_NETLIST)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# unit tests of the measurements, then sign-off
test: $(COSIM) $(CORE_NETLIST)
	$(PYTHON) tests/run_unit.py
	bash scripts/signoff_all.sh

signoff: $(COSIM) $(CORE_NETLIST)
	bash scripts/signoff_all.sh

# sweeps outside CI at the five locked corners
LOCKED_CORNERS := tt_3v3_27,ss_3v0_m40,ss_3v0_125,ff_3v6_m40,ff_3v6_125

# shortest converting interval at each locked corner, with every corner's run kept in build/shortest
shortest: $(CORE_NETLIST)
	@mkdir -p build
	signoff sim sweeps/shortest.toml shortest --corner $(LOCKED_CORNERS) -j $(JOBS) --out build/shortest 2>&1 \
		| tee build/shortest.log; exit $${PIPESTATUS[0]}

# output settling after the fixed shift is removed and restored, at each locked corner
calsettle: $(CORE_NETLIST)
	@mkdir -p build
	signoff sim sweeps/calsettle.toml calsettle --corner $(LOCKED_CORNERS) -j $(JOBS) --out build/calsettle 2>&1 \
		| tee build/calsettle.log; exit $${PIPESTATUS[0]}

# setup of a start after arm rises at each locked corner, with every corner's run kept in build/armsetup
armsetup: $(CORE_NETLIST)
	@mkdir -p build
	signoff sim sweeps/armsetup.toml armsetup --corner $(LOCKED_CORNERS) -j $(JOBS) --out build/armsetup 2>&1 \
		| tee build/armsetup.log; exit $${PIPESTATUS[0]}

# every block's shortest bench at the crossed corners, outside CI, two runs at a time
crossed: $(CORE_NETLIST)
	@mkdir -p build
	signoff run sweeps/crossed.toml --only spec -j $(JOBS) 2>&1 | tee build/crossed.log; exit $${PIPESTATUS[0]}

# datasheet plots from the typical-corner runs, each simulated first if no sign-off run holds it
PLOT_BENCHES := tb inl reset wake noise model

plots: $(COSIM) $(CORE_NETLIST)
	@for bench in $(PLOT_BENCHES); do \
		test -d build/signoff/tac/spec/$$bench/tt_3v3_27 || test -d build/signoff/tac.sim.$$bench/spec/$$bench/tt_3v3_27 \
			|| signoff sim $(CONFIG) $$bench --corner tt_3v3_27 || exit 1; \
	done
	$(PYTHON) scripts/plots.py

# drawn conversion stage, built in a fresh folder because Magic reads stale .mag files
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

# every bench simulates the extraction of this layout, so each needs it built
$(CORE_GDS): layout/tac_integrator.tcl
	$(MAKE) core

core:
	rm -rf build/core && mkdir -p build/core/work
	cd build/core/work && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/tac_integrator.tcl > ../magic.log 2>&1 \
		|| { tail -20 ../magic.log; exit 1; }
	test -s build/core/work/tac_integrator.gds || { tail -20 build/core/magic.log; echo "make core: no GDS written"; exit 1; }
	mv build/core/work/tac_integrator.gds build/core/tac_integrator.gds
	@echo "make core: build/core/tac_integrator.gds"

# extracted netlist of the drawn core, and the copy with merged fingers that the benches simulate
extract: $(CORE_NETLIST)

$(CORE_NETLIST): $(CORE_GDS) scripts/merge_fingers.py
	signoff extract -D merged= signoff/tac_core.toml tac_integrator
	$(PYTHON) scripts/merge_fingers.py build/extracted/tac_integrator.spice $(CORE_NETLIST)
	@echo "make extract: build/extracted/tac_integrator.spice, merged in $(CORE_NETLIST)"

# layout picture for the documentation
core-plot: $(CORE_GDS)
	klayout -zz -rd gds=build/core/tac_integrator.gds -rd png=doc/plots/tac_integrator_layout.png -r scripts/plot_layout.py

# state machine with the real-number model, and the reset test, in Icarus
logic:
	@mkdir -p build/logic
	bash scripts/logic.sh | tee build/logic/summary.log; exit $${PIPESTATUS[0]}
	@if grep -Eq '^(failures|reset_unknowns) = [1-9]' build/logic/summary.log; then echo "make logic: failing checks"; exit 1; fi

# block runs at CORNER, the real-number model fitted to them, and its gain against the whole chain
model: $(CORE_NETLIST)
	signoff sim $(CONFIG) model --corner $(CORNER)

# state machine through the stock OpenROAD flow, timed at the slow and fast corners
pnr:
	bash scripts/pnr.sh

clean:
	rm -rf build
