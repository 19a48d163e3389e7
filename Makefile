# Baltrim: build, benches and tests. Needs ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baltrim.toml
SIM := signoff sim $(CONFIG)
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: all results readme-table plots gds lef test deps pytest signoff char sizing trim-table crossings clean

# The main job: everything built is built; the burst, wake and trimmed benches run at typical and their
# figures are printed as a table (from the tool's values.csv of each run).
all: results

results: gds
	@mkdir -p build
	@for bench in burst wake trimmed; do \
	  echo "== signoff sim $(CONFIG) $$bench --corner tt"; \
	  $(SIM) $$bench --corner tt > build/results-$$bench.txt || { cat build/results-$$bench.txt; exit 1; }; \
	  $(PYTHON) -m baltrim.table build/signoff/baltrim.sim.$$bench/spec/values.csv build/signoff/baltrim.sim.$$bench/netlists || exit 1; \
	done

# The results table of README.md, from the last whole `signoff run` (build/signoff/baltrim).
readme-table:
	@$(PYTHON) -m baltrim.table build/signoff/baltrim/spec/values.csv build/signoff/baltrim/netlists

# The datasheet's plots (doc/plots/) and its generated sections, from the last whole `signoff run` and
# build/trim_yield/samples.csv; another run with ARGS, e.g. ARGS="--runs build/signoff/baltrim.sim.{bench}"
# (`python3 -m baltrim.plots --help`).
plots:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-plots.txt
	$(PYTHON) -m baltrim.plots $(ARGS)

# The drawn core: build/gds/tia_core.gds (and doc/tia_core.png) from the kit's PCells, and beside it its n-wells off
# vdd (tia_core.wells, tia_core_wells.sp: layout/wells.py), which every bench on the core includes; the drawn
# bias likewise (build/gds/bias.gds, bias.wells, bias_wells.sp: layout/bias.py); then the whole macro,
# build/gds/baltrim.gds (and doc/baltrim.png): tia_core and the bias in one cell (layout/baltrim.py), with both
# blocks' wells under the whole extraction's names (baltrim.wells, baltrim_wells.sp).
# Each KLayout call gets a temporary folder of its own: the kit's PCell library writes and deletes its
# preprocessed modules under fixed names there, and two runs side by side deleted each other's.
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout klayout -zz
gds:
	@mkdir -p build/gds
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/core.py; status=$$?; rm -rf "$$tmp"; exit $$status
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/bias.py; status=$$?; rm -rf "$$tmp"; exit $$status
	@test -s build/gds/tia_core.gds && test -s build/gds/tia_core.wells && test -s build/gds/tia_core_wells.sp
	@test -s build/gds/bias.gds && test -s build/gds/bias.wells && test -s build/gds/bias_wells.sp
	tmp=$$(mktemp -d) && TMPDIR=$$tmp $(KLAYOUT) -r layout/baltrim.py; status=$$?; rm -rf "$$tmp"; exit $$status
	@test -s build/gds/baltrim.gds && test -s build/gds/baltrim.wells && test -s build/gds/baltrim_wells.sp

# The macro's abstract, build/lef/baltrim.lef, by Magic from the GDS: every pin on its metal, and all other
# metal of every layer under one obstruction the size of the cell (-hide), so nothing is routed over it.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
lef: build/lef/baltrim.lef
build/lef/baltrim.lef: build/gds/baltrim.gds
	@mkdir -p build/lef
	printf '%s\n' 'gds readonly true' 'gds read $(CURDIR)/build/gds/baltrim.gds' 'load baltrim' \
	  'lef write $(CURDIR)/$@ -hide' 'quit -noprompt' > build/lef/baltrim.tcl
	cd build/lef && magic -dnull -noconsole -rcfile $(MAGICRC) baltrim.tcl > baltrim.log 2>&1 || { cat baltrim.log; exit 1; }
	@test -s $@ && grep -q '^END baltrim' $@ || { echo "Magic wrote no LEF for baltrim (build/lef/baltrim.log)"; rm -f $@; exit 1; }

# The Verilog-A model, compiled by OpenVAF; the `model` bench loads build/model/baltrim.osdi
.PHONY: model
model: build/model/baltrim.osdi
build/model/baltrim.osdi: model/baltrim.va
	@mkdir -p build/model
	openvaf model/baltrim.va -o $@

# The tests: Python packages, the drawn core and macro (tests/test_wells.py reads the core's wells) and the
# macro's LEF, the project's own tests, then the sign-off check, whole.
test: deps gds lef pytest model signoff printed trim-yield-short

deps:
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements-test.txt

pytest:
	$(PYTHON) -m pytest -q tests

signoff:
	@mkdir -p build
	@set -o pipefail; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  echo "== signoff run $$config"; \
	  signoff run $$config | tee build/signoff-$$(basename $$config .toml).txt || exit 1; \
	  tail -n 1 build/signoff-$$(basename $$config .toml).txt | grep -Eq '^SIGNOFF (PASS|OPEN) ' || exit 1; \
	done
	@echo "== open items (signoff/pending): every figure not met yet and every part not built yet"
	@cat signoff/pending

# The benches that print and gate nothing, which `signoff run` leaves out as no row uses them: the supply
# ramp, two copies on one reference (review R27) and the wells' forward bias (R28) at the five corners, and
# the macro's wire capacitance (R29; a measurement of the extraction, at tt alone). Each item is
# CONFIG:BENCH:FIGURE[:CORNERS]; each bench must print its FIGURE at every corner
# (build/printed-BENCH.txt) or the target fails.
PRINTED := baltrim:ramp:ramp_ok baltrim:vref_share:a_disturb_mv baltrim:junctions:fwd_n1_mv macro:wirecap:ibn_wire_ff:tt
CORNERS := tt,ss_hot,ss_cold,ff_cold,ff_hot
printed:
	@mkdir -p build
	@set -o pipefail; for item in $(PRINTED); do \
	  IFS=: read -r config bench figure corners <<< "$$item"; corners=$${corners:-$(CORNERS)}; \
	  echo "== signoff sim signoff/$$config.toml $$bench --corner $$corners"; \
	  signoff sim signoff/$$config.toml $$bench --corner $$corners -j 5 --out build/signoff/printed.$$bench \
	    | tee build/printed-$$bench.txt || exit 1; \
	  for corner in $${corners//,/ }; do \
	    grep -Eq "^$$bench $$corner: (.*, )?$$figure=" build/printed-$$bench.txt \
	      || { echo "$$bench printed no $$figure at $$corner"; exit 1; }; \
	  done; \
	done

# Short runs that feed the typed-in numbers of baltrim/sizing.py and the trim table.
char:
	@mkdir -p build/char && cp benches/char.sp build/char/ && cd build/char && ngspice -b char.sp | grep ' = '

sizing:
	$(PYTHON) -m baltrim.sizing

trim-table:
	$(PYTHON) -m baltrim.trim_table

# Each block's shortest bench at the crossings of the specification's ranges (benches/crossings.toml),
# outside CI; the table is recorded in doc/design_review.rst with the run's date, failures too.
CROSSINGS := signoff sim benches/crossings.toml
CROSSING_CORNERS := ss_cold_typ,ff_hot_low,ss_bcs,ff_wcs,sf,fs
crossings: gds build/model/baltrim.osdi
	@for bench in ready rz trimmed wake model; do \
	  echo "== $(CROSSINGS) $$bench"; \
	  $(CROSSINGS) $$bench --corner $(CROSSING_CORNERS) > build/crossings-$$bench.txt 2>&1; tail -n 2 build/crossings-$$bench.txt; \
	done
	@for bench in ready rz trimmed wake model; do \
	  $(PYTHON) -m baltrim.table build/signoff/crossings.sim.$$bench/spec/values.csv | tail -n +3; \
	done

clean:
	rm -rf build

# The production trim on the model over 200 process and mismatch samples (seeds 1 to 200), outside CI:
# build/trim_yield/samples.csv and summary.txt, with each sample's time and largest ngspice run's memory
# (about 75 MB a run: eight workers need under 1 GB). NETLIST is the model bench's cells from a whole
# sign-off run.
NETLIST ?= build/signoff/baltrim/spec/model/tt/cells.spice
JOBS ?= 1
.PHONY: trim-yield trim-yield-short
trim-yield: build/model/baltrim.osdi
	$(PYTHON) -m baltrim.trim_yield --netlist $(NETLIST) --samples 200 -j $(JOBS)

# Its short run in the tests: seeds 1 and 2 at 27 C and 1.2 V only; fails when a sample fails.
trim-yield-short: build/model/baltrim.osdi
	$(PYTHON) -m baltrim.trim_yield --netlist $(NETLIST) --samples 2 --trim-condition-only --out build/trim_yield/short
