# ginger-ramp

SHELL := /bin/bash
CORNER ?= tt_3v3_27
CONFIG := signoff/tac.toml
COSIM := build/cosim/tac_fsm_cosim.so
PYTHON ?= python3

.PHONY: all setup cosim tb inl reset fullscale stab wake noise pd rx test signoff shortest crossed plots core extract
.PHONY: model pnr clean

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

inl reset fullscale stab wake noise pd rx: $(COSIM)
	signoff sim $(CONFIG) $@ --corner $(CORNER)

# unit tests of the measurements, then sign-off
test: $(COSIM)
	$(PYTHON) tests/run_unit.py
	bash scripts/signoff_all.sh

signoff: $(COSIM)
	bash scripts/signoff_all.sh

# shortest converting interval at each locked corner, outside CI
SHORTEST_CORNERS := tt_3v3_27 ss_3v0_m40 ss_3v0_125 ff_3v6_m40 ff_3v6_125

shortest:
	@mkdir -p build
	bash scripts/sweep.sh sweeps/shortest.toml shortest $(SHORTEST_CORNERS) 2>&1 | tee build/shortest.log; \
		exit $${PIPESTATUS[0]}

# every block's shortest bench at the crossed corners, outside CI, two runs at a time
crossed:
	@mkdir -p build
	signoff run sweeps/crossed.toml --only spec -j 2 2>&1 | tee build/crossed.log; exit $${PIPESTATUS[0]}

# datasheet plots from the typical-corner runs of tb, inl and reset
plots:
	$(PYTHON) scripts/plots.py

core extract model pnr:
	@echo "make $@: not built yet; it stands in signoff/pending"
	@exit 1

clean:
	rm -rf build
