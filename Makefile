CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTEST := env PYTHONPATH=python python3 -m pytest -q

BENCHES := $(shell sed -n '/^\[\[bench\]\]/{n;s/^name = "\(.*\)"/\1/p;}' signoff/snapbalun.toml)
EXTRACTED := build/extracted/core_grouped.spice build/extracted/mixer_named.spice build/extracted/swdrive_named.spice \
             build/extracted/lo_grouped.spice

# PYTHON ENVIRONMENT
# The distribution's python3 refuses pip installs (PEP 668), so the packages go into a virtual
# environment under build/. Its bin comes first on PATH for every recipe and for the sign-off's
# posts, which call python3 by name.
VENV := $(CURDIR)/build/venv
PYTHON_PACKAGES := numpy scikit-rf pytest matplotlib
export PATH := $(VENV)/bin:$(PATH)

.PHONY: all typical python-deps model-deps check-python test signoff pending datasheet

all: $(EXTRACTED) typical

build/core.gds: layout/core.py
	$(or $(PYTHON_EXE),python3) layout/core.py $@

# The RF model's gate resistance is per instance, so Magic's fingers are regrouped into the
# schematic's instances before simulation.
build/extracted/core_grouped.spice: build/core.gds layout/regroup.py $(wildcard spice/*.spice)
	signoff extract signoff/core.toml core -D extracted_netlist=
	python3 layout/regroup.py build/extracted/core.spice $@

build/mixer.gds build/swdrive.gds &: layout/mixer.py
	$(or $(PYTHON_EXE),python3) layout/mixer.py build/mixer.gds build/swdrive.gds

build/lo.gds: layout/lo.py layout/mixer.py spice/lo.spice
	$(or $(PYTHON_EXE),python3) layout/lo.py $@

build/extracted/lo_grouped.spice: build/lo.gds layout/lo.py layout/regroup.py spice/lo.spice
	signoff extract signoff/lo.toml lo -D extracted_netlist=
	$(or $(PYTHON_EXE),python3) layout/lo.py --group build/extracted/lo.spice $@

# The switches' fingers are regrouped and the passives named as in the schematic, for the
# benches' probes.
build/extracted/%_named.spice: build/%.gds layout/mixer.py layout/regroup.py spice/%.spice
	signoff extract signoff/$*.toml $* -D extracted_netlist=
	$(or $(PYTHON_EXE),python3) layout/mixer.py --name build/extracted/$*.spice $@ spice/$*.spice

typical: python-deps model-deps
	@mkdir -p build; : > build/typical.log; failed=""; \
	for bench in $(BENCHES); do \
	  signoff sim signoff/snapbalun.toml $$bench --corner tt > build/typical.$$bench.log 2>&1; status=$$?; \
	  cat build/typical.$$bench.log | tee -a build/typical.log; \
	  if [ $$status -ne 0 ] && ! grep -q '^row .*, missed' build/typical.$$bench.log; then failed="$$failed $$bench"; fi; \
	done; \
	echo; echo "rows missed at tt:"; grep '^row .*, missed' build/typical.log || echo "none"; \
	if [ -n "$$failed" ]; then echo "benches that did not run:$$failed"; exit 1; fi

# The model bench and the model's testbench run Icarus and Verilator.
model-deps:
	@command -v iverilog >/dev/null && command -v verilator >/dev/null || \
	  { apt-get update && apt-get install -y --no-install-recommends iverilog verilator; }

python-deps: $(VENV)/installed

$(VENV)/installed:
	rm -rf $(VENV)
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install --quiet --disable-pip-version-check $(PYTHON_PACKAGES)
	$(VENV)/bin/python3 -c 'import numpy, skrf, pytest, matplotlib'
	touch $@

check-python: python-deps model-deps
	$(PYTEST)

MODEL_TB := model/snapbalun.sv model/tb_snapbalun.sv

.PHONY: model-test

model-test: model-deps build/model/tb_snapbalun.vvp build/model/verilator/Vtb_snapbalun
	vvp -n build/model/tb_snapbalun.vvp
	build/model/verilator/Vtb_snapbalun

build/model/tb_snapbalun.vvp: $(MODEL_TB) model/tone.svh
	@mkdir -p $(@D)
	iverilog -g2012 -I model -s tb_snapbalun -o $@ $(MODEL_TB)

build/model/verilator/Vtb_snapbalun: $(MODEL_TB) model/tone.svh
	@mkdir -p $(@D)
	verilator --binary -j 2 -Imodel --Mdir $(@D) --top-module tb_snapbalun $(MODEL_TB)

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

signoff: pending python-deps
	@for config in $(CONFIGS); do \
	  echo "signoff run $$config"; \
	  signoff run $$config || exit 1; \
	done

test: $(EXTRACTED) check-python model-test signoff

# The curves come from a fresh sign-off run of the models configuration and the model bench in it.
datasheet: $(EXTRACTED) python-deps model-deps
	signoff run signoff/snapbalun.toml
	env PYTHONPATH=python python3 -m snapbalun.datasheet build/signoff/snapbalun --out doc
	env PYTHONPATH=python python3 -m snapbalun.datasheet build/signoff/snapbalun --out doc --tables
	$(or $(PYTHON_EXE),python3) layout/plot.py
	$(or $(PYTHON_EXE),python3) layout/plot.py build/mixer_cells.gds doc/mixer.png
	$(or $(PYTHON_EXE),python3) layout/plot.py build/lo.gds doc/lo.png

.PHONY: crossings
crossings: python-deps
	crossings/run.sh

# A transistor two-tone of the front end into the mixer load at tt, outside CI (29 minutes on one
# core on the slowest machine it has run on)
.PHONY: twotone
twotone: build/extracted/core_grouped.spice python-deps
	signoff sim twotone/twotone.toml twotone --corner tt --out build/twotone -j 1
