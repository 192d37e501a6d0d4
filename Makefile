# empref: build, simulate and sign off
PYTHON ?= python3
NGSPICE ?= ngspice
VLNGGEN := /usr/local/share/ngspice/scripts/vlnggen
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all ctrl model flow layout extraction layout-png sim test pytest signoff betafit vref-budget offset-slow-ramp startup-long vref-sigma model-records clean

all: ctrl model

# controller for ngspice's d_cosim (Verilator)
ctrl: build/ctrl/empref_ctrl_cosim.so

# vlnggen names the library after the first .v file and wants no stale headers beside it
build/ctrl/empref_ctrl_cosim.so: rtl/empref_ctrl.sv rtl/empref_ctrl_cosim.sv
	rm -rf build/ctrl && mkdir -p build/ctrl
	cp rtl/empref_ctrl_cosim.sv build/ctrl/empref_ctrl_cosim.v
	cd build/ctrl && $(NGSPICE) $(VLNGGEN) ../../rtl/empref_ctrl.sv empref_ctrl_cosim.v </dev/null >vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	test -f $@ || { cat build/ctrl/vlnggen.log; exit 1; }

# the Verilog-A model, compiled for ngspice's OSDI
OPENVAF ?= openvaf
model: build/osdi/empref.osdi

build/osdi/empref.osdi: model/empref.va
	mkdir -p build/osdi
	$(OPENVAF) model/empref.va -o $@ >build/osdi/openvaf.log 2>&1 || { cat build/osdi/openvaf.log; exit 1; }

# the controller through the kit's stock OpenROAD flow (bench flow), by hand
flow:
	mkdir -p build/flowrun
	SIGNOFF_DIR=build/flowrun bash flow/run.sh

# drawn core and OTA pair; the kit's PCells need KLayout with the kit's technology on its path
KLAYOUT ?= klayout
KLAYOUT_TECH = $${PDK_ROOT:-/opt/pdk}/ihp-sg13g2/libs.tech/klayout

layout: build/gds/core.gds build/gds/ota_pair.gds

build/gds/core.gds build/gds/ota_pair.gds &: layout/layout.py cells/core.spice
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/layout.py

# The core's extraction for the whole-circuit benches: Magic's netlist with its sub-fF coupling
# capacitors moved to ground (tools/lumpcaps.py says why)
extraction: build/extracted/core_lumped.spice

build/extracted/core_lumped.spice: build/gds/core.gds tools/lumpcaps.py
	signoff extract signoff/core.toml core
	$(PYTHON) tools/lumpcaps.py build/extracted/core.spice $@

layout-png: layout
	KLAYOUT_PATH=$(KLAYOUT_TECH) $(KLAYOUT) -zz -r layout/layout_png.py

# One power-up at typical, with calibration. The --at values collapse the conditions that rows
# on bench startup add (the 1 ms ramp, 3.6 V at 125 C) onto this one run.
sim: ctrl model layout extraction
	signoff sim signoff/empref.toml startup --corner tt --at ramp_us=10 --at vdd=3.3 --at temp=27 --out build/sim
	@echo "== power-up at tt, 3.3 V, 27 C, 10 us ramp"
	@awk '$$2 == "=" && $$1 == "vref_v" { printf "V_REF           %.4f V\n", $$3 } \
		$$2 == "=" && $$1 == "t_start_us" { printf "start-up time   %.1f us\n", $$3 } \
		$$2 == "=" && $$1 == "idd_ua" { printf "supply current  %.2f uA\n", $$3 } \
		$$2 == "=" && $$1 == "trim_code" { printf "code found      %d of 63, mid code 32\n", $$3 }' \
		build/sim/spec/startup/*/run.log

pytest: ctrl model layout extraction
	$(PYTHON) -m pytest -q tests

signoff: ctrl model layout extraction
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
offset-slow-ramp: ctrl model layout extraction
	mkdir -p build/records
	signoff sim signoff/empref.toml offset --corner fast_hot --at ramp_us=1000 | tee build/records/offset_slow_ramp.txt

# one power-up at tt run for 3 ms, so V_REF's drift after ready shows over a long window; recorded in
# doc/calibration.md
startup-long: ctrl model layout extraction
	mkdir -p build/records
	signoff sim signoff/empref.toml startup --corner tt --at run_us=3000 --out build/records/startup_long | tee build/records/startup_long.txt

# V_REF sigma after calibration with its split into the residual offset's share and the core's,
# then the same at twice the core's HBT units (tools/q1x2.patch on a copy); recorded in
# doc/failures.md under the stretch rows
vref-sigma: ctrl model
	mkdir -p build/records
	signoff sim signoff/empref.toml offset --corner tt --schematic --out build/records/offset_tt | tee build/records/offset_tt.txt
	rm -rf build/q1x2 && mkdir -p build/q1x2
	git ls-files | tar -cf - -T - | tar -xf - -C build/q1x2
	mkdir -p build/q1x2/build && cp -r build/ctrl build/osdi build/q1x2/build/
	patch -d build/q1x2 -p1 < tools/q1x2.patch
	cd build/q1x2 && signoff sim signoff/empref.toml offset --corner tt --schematic --out build/records/offset_q1x2 | tee ../records/offset_q1x2.txt
	$(PYTHON) tools/sigmasplit.py build/records/offset_tt build/q1x2/build/records/offset_q1x2 | tee build/records/vref_sigma.txt

# the model fitted at tt on the extracted core and pair, then with that fit the calibration over
# a dense sweep of mismatch and V_REF against supply and temperature; recorded in doc/model.md.
# bash for pipefail, since tee would hide a failed run.
model-records: SHELL := /bin/bash
model-records: ctrl model layout extraction
	mkdir -p build/records
	set -o pipefail; signoff sim signoff/empref.toml model --corner tt --out build/records/model \
		| tee build/records/model.txt
	set -o pipefail; SPICE_USERINIT_DIR=$(CURDIR)/build/records/model/spice $(PYTHON) model/modelsweep.py \
		build/records/model/spec/model/tt build/records/model_sweep | tee build/records/model_sweep.txt

# each block's shortest bench at the specification's crossings of process, supply and temperature,
# and the passives against the MOS (tools/crossings.toml); too long for CI, recorded in
# doc/crossings.md
.PHONY: crossings calibrated-tc
CROSSINGS := slow_cold slow_hot_3v0 slow_hot_3v6 fast_hot_3v0 fast_cold slow_bcs fast_wcs
crossing_slow_cold := --corner slow_cold --at temp=-40 --at vdd=3.0
crossing_slow_hot_3v0 := --corner slow_cold --at temp=125 --at vdd=3.0
crossing_slow_hot_3v6 := --corner slow_cold --at temp=125 --at vdd=3.6
crossing_fast_hot_3v0 := --corner fast_hot --at temp=125 --at vdd=3.0
crossing_fast_cold := --corner fast_hot --at temp=-40 --at vdd=3.6
crossing_slow_bcs := --corner slow_bcs --at temp=-40 --at vdd=3.0
crossing_fast_wcs := --corner fast_wcs --at temp=125 --at vdd=3.6
STATIC_BENCHES := tc psrr loop biasloop trimstep cmpdecide
POWERUP_BENCHES := calnom vlloss startup

# Temperature and supply are named even where the corner has them, so that rows with their own
# conditions (trim_step, hbt_vce, startup_slow_ramp) run once, at the crossing.
crossings: ctrl model
	mkdir -p build/records/crossings
	$(foreach crossing,$(CROSSINGS),\
		signoff sim tools/crossings.toml $(STATIC_BENCHES) $(crossing_$(crossing)) --schematic -j 3 \
			--out build/crossings/$(crossing)/static | tee build/records/crossings/$(crossing)_static.txt; \
		signoff sim tools/crossings.toml $(POWERUP_BENCHES) $(crossing_$(crossing)) --at ramp_us=10 \
			--schematic -j 3 --out build/crossings/$(crossing)/powerup | tee build/records/crossings/$(crossing)_powerup.txt;)

# TC of the nominal part and of calibrated mismatch samples at typical (tools/caltc.toml); recorded
# in doc/calibrated_tc.md
CALTC_SAMPLES ?= 6
calibrated-tc: ctrl model
	mkdir -p build/records
	signoff sim tools/caltc.toml caltc --corner tt --schematic --samples 0 \
		--out build/records/caltc_nominal | tee build/records/caltc_nominal.txt
	signoff sim tools/caltc.toml caltc --corner tt --schematic --samples $(CALTC_SAMPLES) -j 3 \
		--out build/records/caltc | tee build/records/caltc.txt

# The datasheet's plots in doc/plots, from the runs of the last `signoff run signoff/empref.toml`
# (build/signoff/empref); needs matplotlib from PyPI (python3 -m pip install matplotlib), which
# nothing else here imports. The trimmed curves come from the power-up record where it is among
# the runs: make datasheet-plots DATASHEET_RUNS=build/records/tc_trim_record DATASHEET_ONLY=trimmed_tc
DATASHEET_RUNS ?= build/signoff/empref
DATASHEET_ONLY ?=
.PHONY: datasheet-plots
datasheet-plots:
	$(PYTHON) tools/datasheet_plots.py $(foreach plot,$(DATASHEET_ONLY),--only $(plot)) $(DATASHEET_RUNS) doc/plots

# The TC trim's power-up record (tools/tcpowerup.toml): bench offset's 20 mismatch samples at tt,
# each trimmed at 27 C, then powered up again with the controller at -40 and at 125 C with its
# 27 C TC code. Too long for CI (three power-ups a sample); recorded in doc/tctrim.md. The record
# is printed even when runs fail, and the target then fails. bash for pipefail, since tee would
# hide a failed run.
.PHONY: tc-trim-record
tc-trim-record: SHELL := /bin/bash
tc-trim-record: ctrl model layout extraction
	mkdir -p build/records
	set -o pipefail; status=0; \
	signoff sim tools/tcpowerup.toml tcpowerup --corner tt -j 3 --out build/records/tc_trim_record \
		| tee build/records/tc_trim_record_sim.txt || status=1; \
	$(PYTHON) tools/tcpowerup.py build/records/tc_trim_record/spec/tcpowerup \
		| tee build/records/tc_trim_record.txt || status=1; \
	exit $$status

clean:
	rm -rf build
