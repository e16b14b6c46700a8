# ginger-ramp

CORNER ?= tt_3v3_27
CONFIG := signoff/tac.toml
COSIM := build/cosim/tac_fsm_cosim.so
PYTHON ?= python3

.PHONY: all setup cosim tb inl reset stab wake noise pd rx test signoff plots core extract model pnr clean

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
tb: $(COSIM)
	signoff sim $(CONFIG) tb --corner $(CORNER)

inl reset stab wake noise pd rx: $(COSIM)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# unit tests of the measurements, then sign-off
test: $(COSIM)
	$(PYTHON) tests/run_unit.py
	bash scripts/signoff_all.sh

signoff: $(COSIM)
	bash scripts/signoff_all.sh

# datasheet plots from the typical-corner runs of tb, inl and reset
plots:
	$(PYTHON) scripts/plots.py

# drawn conversion stage, built in a fresh folder because Magic reads stale .mag files
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

core:
	rm -rf build/core && mkdir -p build/core/work
	cd build/core/work && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/tac_integrator.tcl > ../magic.log 2>&1 \
		|| { tail -20 ../magic.log; exit 1; }
	test -s build/core/work/tac_integrator.gds || { tail -20 build/core/magic.log; echo "make core: no GDS written"; exit 1; }
	mv build/core/work/tac_integrator.gds build/core/tac_integrator.gds
	@echo "make core: build/core/tac_integrator.gds"

# extracted netlist of the drawn core
extract:
	signoff extract signoff/tac_core.toml tac_integrator
	@echo "make extract: build/extracted/tac_integrator.spice"

# layout picture for the documentation
core-plot:
	klayout -zz -rd gds=build/core/tac_integrator.gds -rd png=doc/plots/tac_integrator_layout.png -r scripts/plot_layout.py

model pnr:
	@echo "make $@: not built yet; it stands in signoff/pending"
	@exit 1

clean:
	rm -rf build
