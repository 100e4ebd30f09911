# Lichen-RX build and checks

MODE ?= high
CORNER ?= tt
VIEW ?= sch
CONFIG := signoff/lichen_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

LOWGAIN_high := 0
LOWGAIN_low := 1
LOWGAIN := $(LOWGAIN_$(MODE))

.PHONY: bench test pytest signoff venv layout extract plot model datasheet clean

# Python environment of the project
venv: $(VENV)/.installed

$(VENV)/.installed:
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet --disable-pip-version-check --no-cache-dir $(PACKAGES)
	touch $@

# Benches at one corner and range, on the schematic
bench: venv
	@test -n "$(LOWGAIN)" || { echo "MODE must be high or low"; exit 2; }
	@test "$(VIEW)" = sch || { echo "VIEW=$(VIEW): the extracted core is not built yet, so only VIEW=sch runs"; exit 2; }
	signoff sim $(CONFIG) sp --corner $(CORNER) --at lowgain=$(LOWGAIN)
	signoff sim $(CONFIG) ac --corner $(CORNER)
	signoff sim $(CONFIG) noise --corner $(CORNER)

# Unit tests, sign-off and the open list
test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv layout
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# Core layout from the kit's device generators; magic does not fail on a Tcl error,
# so the GDS is removed first and checked afterwards
layout:
	@mkdir -p build/layout
	@rm -f build/layout/lna_core.gds
	$(MAGIC) layout/lna_core.tcl > build/layout/lna_core.log 2>&1
	@test -s build/layout/lna_core.gds || { tail -20 build/layout/lna_core.log; exit 1; }

# Flat netlist of the core with its wiring capacitance, in build/extracted/
extract: layout
	signoff extract signoff/lna_core.toml lna_core

# Picture of the core for the documents
plot: layout
	klayout -zz -r layout/plot_layout.py -rd gds=build/layout/lna_core.gds -rd png=doc/lna_core_layout.png

model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 2

clean:
	rm -rf build
