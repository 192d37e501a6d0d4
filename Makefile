# empref: build, simulate and sign off
PYTHON ?= python3
NGSPICE ?= ngspice
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl sim test pytest signoff betafit clean

all: ctrl

# controller for ngspice's d_cosim (Verilator)
ctrl: build/ctrl/empref_ctrl_cosim.so

# vlnggen names the library after the first .v file and wants no stale headers beside it
build/ctrl/empref_ctrl_cosim.so: rtl/empref_ctrl.sv rtl/empref_ctrl_cosim.sv
	rm -rf build/ctrl && mkdir -p build/ctrl
	cp rtl/empref_ctrl_cosim.sv build/ctrl/empref_ctrl_cosim.v
	cd build/ctrl && $(NGSPICE) $(VLNGGEN) ../../rtl/empref_ctrl.sv empref_ctrl_cosim.v </dev/null >vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/ctrl/vlnggen.log; exit 1; }

# one power-up at typical, with calibration
sim: ctrl
	signoff sim signoff/empref.toml startup --corner tt

pytest:
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff

betafit:
	$(MAKE) -f tools/betafit.mk

clean:
	rm -rf build
