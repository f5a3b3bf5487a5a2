# ----------------------------------------------------------------------
# Makefile     Build, test and sign off the op-amp
# ----------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
BIN      := $(VENV)/bin
PAPERPAD := $(BIN)/paperpad
KITS     := sky130 sg13g2
TABLES   := sky130 sg13g2

.PHONY: all venv characterise plots paper netlist check-design layout views signoff test clean

all: views signoff

# ----------------------------------------------------------------------
# Environment
# ----------------------------------------------------------------------

$(PAPERPAD): pyproject.toml
	$(PYTHON) -m venv $(VENV)
	$(BIN)/pip install --quiet --upgrade pip
	$(BIN)/pip install --quiet -e '.[test]'
	touch $@

venv: $(PAPERPAD)

# ----------------------------------------------------------------------
# Views
# ----------------------------------------------------------------------

# The full sweep takes a few minutes a kit and is not part of `make` or CI;
# its tables are committed, and the tests re-simulate only their prediction points.
characterise: | $(PAPERPAD)
	for kit in $(TABLES); do $(PAPERPAD) characterise --kit $$kit || exit 1; done
	$(MAKE) plots

plots: | $(PAPERPAD)
	for kit in $(TABLES); do $(PAPERPAD) plot --kit $$kit || exit 1; done

paper: | $(PAPERPAD)
	$(PAPERPAD) paper --kit $(TABLES) --doc

netlist: | $(PAPERPAD)
	for kit in $(KITS); do $(PAPERPAD) size --kit $$kit || exit 1; done

# The design gate, apart from the build so that a planted fault reaches sign-off
check-design: | $(PAPERPAD)
	for kit in $(KITS); do $(PAPERPAD) check-design --kit $$kit || exit 1; done

layout: | $(PAPERPAD)
	for kit in $(KITS); do $(PAPERPAD) layout --kit $$kit || exit 1; done

views: netlist paper
	$(MAKE) layout

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

signoff: views
	for kit in $(KITS); do signoff run signoff/opamp_$$kit.toml || exit 1; done

test: | $(PAPERPAD)
	$(BIN)/pytest -q

clean:
	rm -rf build
