# ----------------------------------------------------------------------
# Makefile     Build, test and sign off the op-amp
# ----------------------------------------------------------------------

PYTHON   ?= python3
VENV     := .venv
BIN      := $(VENV)/bin
PAPERPAD := $(BIN)/paperpad
KITS     := sky130 sg13g2
TABLES   := sky130 sg13g2

.PHONY: all venv characterise characterise-scaling plots paper netlist check-design check-step layout check-rings layout-race views signoff couplings floorplans test test-slow clean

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

# The small step on the schematic at every corner, which gates nothing before layout
check-step: | $(PAPERPAD)
	for kit in $(KITS); do $(PAPERPAD) check-step --kit $$kit || exit 1; done

layout: | $(PAPERPAD)
	for kit in $(KITS); do $(PAPERPAD) layout --kit $$kit || exit 1; done

# Reads the GDS of the last layout of each kit
check-rings: | $(PAPERPAD)
	for kit in $(KITS); do $(PAPERPAD) check-rings --kit $$kit || exit 1; done

# Pictures of the last layout of each kit for doc/layout.rst, in the kit's layer colours
LYP_sky130 := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
LYP_sg13g2 := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

floorplans:
	$(foreach kit,$(KITS),klayout -zz -r paperpad/layout/floorplan.py -rd gds=build/layout/$(kit)/opamp.gds \
		-rd lyp=$(LYP_$(kit)) -rd png=doc/plots/floorplan_$(kit).png &&) true

# Eight SG13G2 layouts at once, three rounds, each in its own build folder. Every run
# must write its device library, which two KLayout runs sharing /tmp could lose.
RACE_RUNS   := 1 2 3 4 5 6 7 8
RACE_ROUNDS := 1 2 3

layout-race: | $(PAPERPAD)
	rm -rf build/race && mkdir -p build/race
	for round in $(RACE_ROUNDS); do \
		for run in $(RACE_RUNS); do \
			( $(PAPERPAD) layout --kit sg13g2 --build build/race/$$round/$$run > build/race/$$round-$$run.txt 2>&1; \
			  echo $$? > build/race/$$round-$$run.rc ) & \
		done; \
		wait; \
	done
	runs=$$(( $(words $(RACE_ROUNDS)) * $(words $(RACE_RUNS)) )); \
	passed=$$(grep -lx 0 build/race/*.rc | wc -l); \
	written=$$(ls build/race/*/*/layout/sg13g2_devices.gds 2>/dev/null | wc -l); \
	echo "runs passed: $$passed of $$runs, device libraries written: $$written of $$runs"; \
	test $$passed -eq $$runs && test $$written -eq $$runs

views: netlist paper
	$(MAKE) layout

# ----------------------------------------------------------------------
# Sign-off and tests
# ----------------------------------------------------------------------

signoff: views
	for kit in $(KITS); do signoff run signoff/opamp_$$kit.toml || exit 1; done

# Reads the extracted netlist of the last sign-off of each kit
couplings: | $(PAPERPAD)
	for kit in $(KITS); do $(PAPERPAD) couplings --kit $$kit || exit 1; done

# One pytest worker a core of this process's affinity, which nproc honours. The
# -n auto of xdist counts physical cores through psutil and ignores taskset.
test: | $(PAPERPAD)
	$(BIN)/pytest -q -n $$(nproc)

# Every bench at every corner of both kits with and without the nodesets, too long for CI.
# Without xdist each test's own pool spreads over the cores.
test-slow: | $(PAPERPAD)
	$(BIN)/pytest -q -m slow

clean:
	rm -rf build
