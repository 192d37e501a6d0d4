# empref: build, simulate and sign off
PYTHON ?= python3
NGSPICE ?= ngspice
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl sim test pytest signoff betafit vref-budget offset-slow-ramp clean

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

pytest: ctrl
	$(PYTHON) -m pytest -q tests

signoff: ctrl
	@status=0; for config in $(CONFIGS); do \
		echo "== signoff run $$config"; \
		signoff run $$config || status=1; \
	done; \
	echo "== signoff/pending"; cat signoff/pending; \
	exit $$status

test: pytest signoff

# npn13G2 beta against temperature at hbt typ, wcs and bcs, then the curvature fit
BETAFIT_CORNERS := typ wcs bcs
betafit:
	for corner in $(BETAFIT_CORNERS); do \
		mkdir -p build/betafit/$$corner && \
		sed -e "s|/opt/pdk|$${PDK_ROOT:-/opt/pdk}|" -e "s|hbt_typ|hbt_$$corner|" tools/betafit.sp > build/betafit/$$corner/beta.sp && \
		(cd build/betafit/$$corner && $(NGSPICE) -b beta.sp > beta.log 2>&1) || exit 1; \
	done
	$(PYTHON) tools/betafit.py --typ build/betafit/typ/beta.txt --wcs build/betafit/wcs/beta.txt \
		--bcs build/betafit/bcs/beta.txt > build/betafit/betafit.txt
	cat build/betafit/betafit.txt

# V_REF of the core and curvature term alone at hbt typ, wcs and bcs, 27 C: the HBT line of the
# V_REF corner budget in doc/design_review.rst
vref-budget:
	for corner in $(BETAFIT_CORNERS); do \
		mkdir -p build/vrefbudget/$$corner && \
		sed -e "s|/opt/pdk|$${PDK_ROOT:-/opt/pdk}|" -e "s|hbt_typ|hbt_$$corner|" tools/vrefbudget.sp > build/vrefbudget/$$corner/vref.sp && \
		(cd build/vrefbudget/$$corner && $(NGSPICE) -b vref.sp > vref.log 2>&1) || { cat build/vrefbudget/$$corner/vref.log; exit 1; }; \
		grep -q "^vref_v = " build/vrefbudget/$$corner/vref.log || { cat build/vrefbudget/$$corner/vref.log; exit 1; }; \
		printf "hbt_%s " $$corner; grep "^vref_v = " build/vrefbudget/$$corner/vref.log; \
	done

# calibration on the 1 ms supply ramp at fast_hot, 20 mismatch samples; too long for CI,
# its result is recorded in doc/calibration.md
offset-slow-ramp: ctrl
	mkdir -p build/records
	signoff sim signoff/empref.toml offset --corner fast_hot --at ramp_us=1000 | tee build/records/offset_slow_ramp.txt

clean:
	rm -rf build
