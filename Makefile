# Baltrim: build, benches and tests. Needs ngspice, the IHP SG13G2 kit under $PDK_ROOT and `signoff`.
SHELL := /bin/bash
PYTHON ?= python3
CONFIG := signoff/baltrim.toml
SIM := signoff sim $(CONFIG)
export PDK := ihp-sg13g2
export SPICE_USERINIT_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice

.PHONY: all results readme-table test deps pytest signoff char sizing trim-table clean

# The main job: everything built is built; the burst, wake and trimmed benches run at typical and a
# results table is printed (each figure from the schematic, at tt).
all: results

results:
	@mkdir -p build
	@for bench in burst wake trimmed; do \
	  echo "== signoff sim $(CONFIG) $$bench --corner tt"; \
	  $(SIM) $$bench --corner tt || exit 1; \
	done
	@echo "== results at tt"
	@$(PYTHON) -m baltrim.results --corners tt --only-run \
	  --need function_typical,wake,wake_vref_1k,zt,bandwidth,peaking,phase_margin,noise \
	  build/signoff/baltrim.sim.burst/spec build/signoff/baltrim.sim.wake/spec \
	  build/signoff/baltrim.sim.trimmed/spec

# The results table of README.md, from the last whole `signoff run` (build/signoff/baltrim).
readme-table:
	@$(PYTHON) -m baltrim.results build/signoff/baltrim/spec

# The tests: Python packages, the project's own tests, then the sign-off check, whole.
test: deps pytest signoff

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

# Short runs that feed the typed-in numbers of baltrim/sizing.py and the trim table.
char:
	@mkdir -p build/char && cp benches/char.sp build/char/ && cd build/char && ngspice -b char.sp | grep ' = '

sizing:
	$(PYTHON) -m baltrim.sizing

trim-table:
	$(PYTHON) -m baltrim.trim_table

clean:
	rm -rf build
