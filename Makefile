# Lichen-RX build and checks

MODE ?= high
CORNER ?= tt
VIEW ?= sch
CONFIG := signoff/lichen_rx.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

VENV := .venv
PYTHON := $(VENV)/bin/python
PACKAGES := numpy scipy scikit-rf matplotlib pytest

LOWGAIN_high := 0
LOWGAIN_low := 1
LOWGAIN := $(LOWGAIN_$(MODE))

.PHONY: bench test pytest signoff venv mismatch extract model datasheet clean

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
	signoff sim $(CONFIG) noise --corner $(CORNER) --at lowgain=$(LOWGAIN)

# Unit tests, sign-off and the open list
test: pytest signoff
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

pytest: venv
	$(PYTHON) -m pytest -q

signoff: venv
	@set -e; for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config; done

# Supply current over 60 mismatch samples at tt, both ranges, outside CI
mismatch: venv
	signoff sim $(CONFIG) supply --corner tt --samples 60 -j 2

extract model datasheet:
	@echo "make $@: not built yet, see signoff/pending"; exit 2

clean:
	rm -rf build
