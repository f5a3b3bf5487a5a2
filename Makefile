# ----------------------------------------------------------------------
# Makefile     Build, test and sign off the op-amp
# ----------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
BIN      := $(VENV)/bin
PAPERPAD := $(BIN)/paperpad
KITS     := sky130 sg13g2
TABLES   := sky130 sg13g2

.PHONY: all venv characterise characterise-scaling plots paper netlist check-design layout views signoff test clean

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

# The SG13G2 sweep with one worker and with every core, timed in one run; both must
# write the committed tables to the last digit.
characterise-scaling: | $(PAPERPAD)
	rm -rf build/scaling && mkdir -p build/scaling
	$(PAPERPAD) characterise --kit sg13g2 --workers 1 --build build/scaling/one --out build/scaling/one/tables \
		| tee build/scaling/one.txt
	$(PAPERPAD) characterise --kit sg13g2 --build build/scaling/all --out build/scaling/all/tables \
		| tee build/scaling/all.txt
	diff -r build/scaling/one/tables build/scaling/all/tables
	diff -r build/scaling/all/tables kits/sg13g2
	tail -qn1 build/scaling/one.txt build/scaling/all.txt \
		| awk '{ seconds[NR] = $$(NF - 4) } END { printf "one worker over every core: %.2f\n", seconds[1] / seconds[2] }'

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
